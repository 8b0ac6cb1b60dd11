# Yucta: build, tests and sign-off

PYTHON ?= python3
COSIM := build/cosim/yucta_cosim.so
RTL := rtl/yucta_cosim.v rtl/sar_channel.sv rtl/sequencer.sv

.PHONY: all cosim test convert sweep-comparator crossed clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	test -f $@
	@# the d_cosim vectors in the decks list stream, control_a, control_b in this order
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' build/cosim/yucta_cosim_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "stream control_a control_b "

test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/frontend.toml
	signoff run signoff/yucta.toml

# the whole converter on a ramp at typical, printing its words
convert: cosim
	signoff sim signoff/yucta.toml convert --corner tt_1v20_27c --out build/convert
	cat build/convert/spec/convert/tt_1v20_27c/post.log

# Longer runs outside CI, each recorded under doc/ with the command that made it

# comparator offset over 30 mismatch samples at typical
sweep-comparator:
	signoff sim signoff/yucta.toml comparator --corner tt_1v20_27c --samples 30 --out build/sweep/comparator -j 2
	$(PYTHON) benches/sweep.py --samples 30 --runs build/sweep/comparator --page doc/sweeps/comparator_offset.md --design "commit $$(git rev-parse --short HEAD)"

# the block benches at the crossed corners (benches/crossed.toml)
crossed:
	signoff sim benches/crossed.toml switch phases comparator dac frontend --out build/crossed -j 2

clean:
	rm -rf build

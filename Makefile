# Yucta: build, tests and sign-off

PYTHON ?= python3
COSIM := build/cosim/yucta_cosim.so
GDS := build/layout/frontend.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
RTL := rtl/yucta_cosim.v rtl/sar_channel.sv rtl/sequencer.sv

.PHONY: all cosim layout layout-picture test convert sweep-comparator sweep-ramp crossed clean

all: cosim layout

cosim: $(COSIM)

layout: $(GDS)

# the front end drawn from the kit's PCells, and its picture for the documents
$(GDS): layout/frontend.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/frontend.py > build/layout/frontend.log 2>&1 || { tail -20 build/layout/frontend.log; exit 1; }
	test -s $@

layout-picture: $(GDS)
	$(KLAYOUT) -r layout/plot.py

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	test -f $@
	@# the d_cosim vectors in the decks list stream, control_a, control_b in this order
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' build/cosim/yucta_cosim_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "stream control_a control_b "

test: cosim layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/frontend.toml
	signoff run signoff/yucta.toml

# the whole converter on a ramp at typical, printing its words
convert: cosim layout
	signoff sim signoff/yucta.toml convert --corner tt_1v20_27c --out build/convert
	cat build/convert/spec/convert/tt_1v20_27c/post.log

# Longer runs outside CI, each recorded under doc/ with the command that made it. A sweep's page
# lists its failed samples too, and the target then fails with signoff's status.

# comparator offset, and skew, gain and delay spread, over 30 mismatch samples at typical
sweep-comparator: layout
	signoff sim signoff/yucta.toml comparator --corner tt_1v20_27c --samples 30 --out build/sweep/comparator -j 8; status=$$?; \
	$(PYTHON) benches/sweep.py comparator --cores 8 --design "commit $$(git rev-parse --short HEAD), front end extracted" && exit $$status

sweep-ramp: layout
	signoff sim signoff/yucta.toml ramp --corner tt_1v20_27c --samples 30 --out build/sweep/ramp -j 8; status=$$?; \
	$(PYTHON) benches/sweep.py ramp --cores 8 --design "commit $$(git rev-parse --short HEAD), front end extracted" && exit $$status

# the block benches at the crossed corners (benches/crossed.toml)
crossed: layout
	signoff sim benches/crossed.toml switch phases comparator dac frontend --out build/crossed -j 2

clean:
	rm -rf build

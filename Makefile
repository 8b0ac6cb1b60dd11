# Yucta: build, tests and sign-off

PYTHON ?= python3
COSIM := build/cosim/yucta_cosim.so
GDS := build/layout/frontend.gds
# The kit's PCell library writes each preprocessed module to $TMPDIR/<module>_pre.py and removes it
# after loading, so two KLayout runs sharing /tmp (a fault's build beside another) can delete each
# other's file; every run here gets a folder of its own (mktemp -d) and removes it afterwards.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
define klayout_run
tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r $(1); status=$$?; rm -rf $$tmp; exit $$status
endef
RTL := rtl/yucta_cosim.v rtl/sar_channel.sv rtl/sequencer.sv
MODEL := build/model/yucta_model
MODEL_SOURCES := model/signal.sv model/channel.sv rtl/sar_channel.sv rtl/sequencer.sv model/converter.sv model/yucta_model.sv

.PHONY: all cosim model layout layout-picture test flow convert sweep-comparator sweep-ramp sweep-ramp-ss sweep-model tone plots crossed clean

all: cosim model layout

cosim: $(COSIM)

model: $(MODEL)

layout: $(GDS)

# the front end drawn from the kit's PCells, and its picture for the documents
$(GDS): layout/frontend.py
	mkdir -p build/layout
	( $(call klayout_run,layout/frontend.py) ) > build/layout/frontend.log 2>&1 || { tail -20 build/layout/frontend.log; exit 1; }
	test -s $@

layout-picture: $(GDS)
	$(call klayout_run,layout/plot.py)

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	test -f $@
	@# the d_cosim vectors in the decks list stream, control_a, control_b in this order
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' build/cosim/yucta_cosim_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "stream control_a control_b "

# the real-number model of both channels around the sequencer RTL
$(MODEL): $(MODEL_SOURCES)
	rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing --build-jobs 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ \
		--top-module yucta_model -Mdir build/model/obj -o yucta_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { tail -30 build/model/verilator.log; exit 1; }
	cp build/model/obj/yucta_model $@

test: cosim model layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/frontend.toml
	signoff run signoff/yucta.toml

# the whole converter on a ramp at typical, printing each word as it leaves
CONVERT_LOG := build/convert/spec/convert/tt_1v20_27c/run.log
convert: cosim layout
	@echo "convert: the whole converter on transistors at tt_1v20_27c, about 6 minutes on one core;"
	@echo "its eight valid words show as they leave, the first after about a minute and a half"
	rm -rf build/convert
	signoff sim signoff/yucta.toml convert --corner tt_1v20_27c --out build/convert > build/convert.log 2>&1 & run=$$!; \
	tail --pid=$$run -F $(CONVERT_LOG) 2> /dev/null | grep --line-buffered '^yucta word'; \
	wait $$run; status=$$?; cat build/convert.log; exit $$status

# the sequencer through the stock OpenROAD flow, as the flow bench runs it
flow:
	flow/run.sh build/flow/run

# Longer runs outside CI, each recorded under doc/ with the command that made it. A sweep's page
# lists its failed samples too, and the target then fails with signoff's status.

# comparator offset, and skew, gain and delay spread, over 30 mismatch samples at typical
sweep-comparator: layout
	signoff sim signoff/yucta.toml comparator --corner tt_1v20_27c --samples 30 --out build/sweep/comparator -j 8; status=$$?; \
	$(PYTHON) benches/sweep.py comparator --cores 8 --design "commit $$(git rev-parse --short HEAD), front end extracted" && exit $$status

sweep-ramp: layout
	signoff sim signoff/yucta.toml ramp --corner tt_1v20_27c --samples 30 --out build/sweep/ramp -j 8; status=$$?; \
	$(PYTHON) benches/sweep.py ramp --cores 8 --design "commit $$(git rev-parse --short HEAD), front end extracted" && exit $$status

# the same at the slow corner, where the channels' gain match is hardest
sweep-ramp-ss: layout
	signoff sim signoff/yucta.toml ramp --corner ss_1v08_m40c --samples 30 --out build/sweep/ramp_ss -j 8; status=$$?; \
	$(PYTHON) benches/sweep.py ramp --corner ss_1v08_m40c --runs build/sweep/ramp_ss --page doc/sweeps/ramp_ss.md --cores 8 \
		--design "commit $$(git rev-parse --short HEAD), front end extracted" && exit $$status

# the model's SNDR over 30 mismatch samples at the corner where CI finds it lowest, and the
# spectrum of its worst sample for the datasheet
MODEL_CORNER ?= ss_1v08_m40c
sweep-model: model layout
	signoff sim signoff/yucta.toml model --corner $(MODEL_CORNER) --samples 30 --out build/sweep/model -j 8; status=$$?; \
	$(PYTHON) benches/sweep.py model --corner $(MODEL_CORNER) --cores 8 --design "commit $$(git rev-parse --short HEAD), front end extracted"; \
	$(PYTHON) benches/plots.py worst build/sweep/model doc/model_spectrum.png && exit $$status

# The whole converter on transistors beside the model on one coherent tone of 64 words, at
# CORNER without mismatch (SAMPLE=0) or on mismatch sample SAMPLE, with at most JOBS ngspice runs
# at once, written to doc/tone/. signoff draws samples from 1 up, so SAMPLE=N runs samples 1 to N
# one after another (SAMPLE=1 runs sample 2 too) and the page is made from sample N alone.
CORNER ?= ss_1v08_m40c
SAMPLE ?= 0
JOBS ?= 8
TONE_RUNS := build/tone/$(CORNER)$(if $(filter-out 0,$(SAMPLE)),_sample$(SAMPLE))
TONE_SIM := signoff sim signoff/yucta.toml tone --corner $(CORNER)$(if $(filter-out 0,$(SAMPLE)), --samples $(if $(filter 1,$(SAMPLE)),2,$(SAMPLE))) --out $(TONE_RUNS) -j 1
tone: cosim model layout
	TONE_JOBS=$(JOBS) $(TONE_SIM)
	$(PYTHON) benches/tone.py page --corner $(CORNER) --sample $(SAMPLE) --jobs $(JOBS) --runs $(TONE_RUNS) \
		--signoff "$(TONE_SIM)" \
		--design "commit $$(git rev-parse --short HEAD)$$(git status --porcelain -- benches measure model rtl circuits layout signoff | grep -q . && echo ' with uncommitted changes'), front end extracted"

# the datasheet's plots from a sign-off run (RUNS) and the ramp sweep's page
RUNS ?= build/signoff/yucta
plots:
	$(PYTHON) benches/plots.py levels $(RUNS) doc/levels.png
	$(PYTHON) benches/plots.py sweep doc/sweeps/ramp.md doc/ramp_sweep.png

# the block benches at the crossed corners (benches/crossed.toml)
crossed: layout
	signoff sim benches/crossed.toml switch phases comparator dac frontend --out build/crossed -j 2

clean:
	rm -rf build

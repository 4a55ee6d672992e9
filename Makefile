# freqgain

PYTHON ?= python3
CONFIG := signoff/freqgain.toml
CORNER ?= tt
TEMP ?=
AT := $(if $(TEMP),--at temp=$(TEMP))

# Keep these out of every recipe's environment and out of sub-makes, because
# iverilog reads TEMP as its folder for temporary files and the flow's make
# would take CORNER as its own.
unexport PYTHON CONFIG CORNER TEMP AT
MAKEOVERRIDES :=

.PHONY: all rtl gds gmid sim test logic gates decoder decoder_flow signoff layout model spread testmode flow datasheet crossings pending clean

all: rtl gds

# Sequencer for d_cosim and the transistor benches
rtl: build/fg_sequencer.vvp build/fg_sequencer_hd.spice build/fg_decoder_hd.spice

build/fg_sequencer.vvp: rtl/fg_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Sequencer on sky130_fd_sc_hd for transistor-level benches
build/fg_sequencer_hd.spice: rtl/fg_sequencer.sv scripts/sequencer_netlist.py
	$(PYTHON) scripts/sequencer_netlist.py --spice $@

# Range decoder on sky130_fd_sc_hd for transistor-level benches
build/fg_decoder_hd.spice: rtl/fg_decoder.sv scripts/sequencer_netlist.py
	$(PYTHON) scripts/sequencer_netlist.py --top fg_decoder --spice $@

# Self-checking bench of the sequencer, with its reset test
logic: build/tb_fg_sequencer.vvp
	vvp -n build/tb_fg_sequencer.vvp

build/tb_fg_sequencer.vvp: benches/logic/tb_fg_sequencer.sv rtl/fg_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Self-checking bench of the range decoder, with skewed code bits
decoder: build/tb_fg_decoder.vvp
	vvp -n $< > build/decoder.log; status=$$?; cat build/decoder.log; test $$status -eq 0
	@grep -qx "failures = 0" build/decoder.log \
	  || { echo "make decoder: the range decoder failed its bench" >&2; exit 1; }

build/tb_fg_decoder.vvp: benches/logic/tb_fg_decoder.sv rtl/fg_decoder.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Same bench on the synthesised gates
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

gates: build/tb_fg_sequencer_gates.vvp
	vvp -n $< > build/gates.log; status=$$?; cat build/gates.log; test $$status -eq 0
	@grep -qx "failures = 0" build/gates.log && grep -qx "reset_unknowns = 0" build/gates.log \
	  || { echo "make gates: the gate-level sequencer failed its bench" >&2; exit 1; }

build/fg_sequencer_hd.v: rtl/fg_sequencer.sv scripts/sequencer_netlist.py
	$(PYTHON) scripts/sequencer_netlist.py --verilog $@

build/tb_fg_sequencer_gates.vvp: benches/logic/tb_fg_sequencer.sv build/fg_sequencer_hd.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v \
	  build/fg_sequencer_hd.v benches/logic/tb_fg_sequencer.sv

# gm/ID tables
gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

# Whole-circuit benches at one corner
sim: rtl gds
	signoff sim $(CONFIG) ac noise thd wake --corner $(CORNER) $(AT) --samples 0

# Measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Every configuration, as CI runs it
signoff: rtl gds
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  git describe --always --dirty > build/signoff/$$(basename $$config .toml)/commit.txt; \
	done

pending:
	@cat signoff/pending

testmode: logic flow

# Drawn blocks, each signed off drawn and extracted in its own configuration
BLOCKS := fg_core fg_dac fg_vcbuf fg_cmfb fg_bias fg_testmux

gds: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/primitives.py spice/%.spice
	$(PYTHON) layout/$*.py $@

layout: gds
	@for block in $(BLOCKS); do \
	  echo "signoff run signoff/$$block.toml"; \
	  signoff run signoff/$$block.toml || exit 1; \
	done

# Model fitted from block simulations at one corner, with its 32-code tables
model: gds
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT) --out build/signoff/model.$(CORNER)
	$(PYTHON) -m freqgain.model show build/model/$(CORNER)

# Gain spread over mismatch from each device's sensitivity, on the schematics at one corner
spread: rtl
	signoff sim $(CONFIG) spread --corner $(CORNER) $(AT) --schematic -j 1 --out build/signoff/spread.$(CORNER)

# Sequencer through the stock OpenROAD flow, slow and fast corners
flow:
	scripts/flow.sh

# Range decoder through the same flow as a design of its own
decoder_flow:
	scripts/flow.sh flow/fg_decoder.mk

# Datasheet and README results from the last make signoff and the model's tables
datasheet: gds
	PYTHONPATH=. $(PYTHON) scripts/datasheet.py

# Shortest bench of each block at the crossed cases, outside CI
crossings: rtl
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build

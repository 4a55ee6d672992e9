# freqgain

PYTHON ?= python3
CONFIG := signoff/freqgain.toml
CORNER ?= tt
TEMP ?=
AT := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all rtl gds gmid sim test logic signoff layout model testmode flow datasheet crossings pending clean

all: rtl gds

# Sequencer for d_cosim
rtl: build/fg_sequencer.vvp

build/fg_sequencer.vvp: rtl/fg_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Self-checking bench of the sequencer, with its reset test
logic: build/tb_fg_sequencer.vvp
	vvp -n build/tb_fg_sequencer.vvp

build/tb_fg_sequencer.vvp: benches/logic/tb_fg_sequencer.sv rtl/fg_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# gm/ID tables
gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

# Whole-circuit benches at one corner
sim: rtl gds
	signoff sim $(CONFIG) ac noise thd wake --corner $(CORNER) $(AT)

# Measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Every configuration, as CI runs it
signoff: rtl gds
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

testmode: logic flow

# Drawn core, signed off drawn and extracted
gds: build/gds/fg_core.gds

build/gds/fg_core.gds: layout/fg_core.py
	$(PYTHON) layout/fg_core.py $@

layout: gds
	signoff run signoff/fg_core.toml

model flow:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@grep -n "^freqgain:" signoff/pending | grep -i "$@" >&2 || true
	@exit 1

datasheet: rtl
	PYTHONPATH=. $(PYTHON) scripts/datasheet.py

# Shortest bench of each block at the crossed cases, outside CI
crossings: rtl
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build

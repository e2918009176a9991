PYTHON ?= python3
# the iverilog whose version matches the libvvp that ngspice's d_cosim loads
IVERILOG ?= $(shell $(PYTHON) benches/icarus.py)
CONFIG := signoff/spenra.toml
SIM := signoff sim $(CONFIG)

include benches/tables/tables.mk

cosim: build/cosim/sequencer_cosim.vvp

# the wrapper goes first so that its timescale covers the sequencer
build/cosim/sequencer_cosim.vvp: benches/sequencer_cosim.sv rtl/sequencer.sv
	@test -n "$(IVERILOG)" || { echo "no matching iverilog, see benches/icarus.py" >&2; exit 1; }
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv

wake: cosim
	$(SIM) wake --corner typical

offset: cosim
	$(SIM) offset

codewidth:
	$(SIM) codewidth

conversion:
	$(SIM) conversion --corner typical

sine:
	$(SIM) sine --corner typical

powerdown:
	$(SIM) powerdown --corner fast_hot

logic:
	$(PYTHON) benches/logic/run.py
	$(PYTHON) benches/flow/run.py

model layout:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

test:
	$(PYTHON) -m pytest -q tests

check: cosim test tables
	signoff run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

.PHONY: cosim wake offset codewidth conversion sine powerdown logic model layout test check

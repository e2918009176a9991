PYTHON ?= python3
# the iverilog whose version matches the libvvp that ngspice's d_cosim loads
IVERILOG ?= $(shell $(PYTHON) benches/icarus.py)
CONFIG := signoff/spenra.toml
LONG := benches/long.toml

include benches/tables/tables.mk

cosim: build/cosim/sequencer_cosim.vvp

# the kit's own model of the clock gate
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_SOURCES = benches/sequencer_cosim.sv rtl/sequencer.sv rtl/clock_gate.sv \
	$(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v

# the wrapper goes first so that its timescale covers the sequencer
build/cosim/sequencer_cosim.vvp: $(COSIM_SOURCES)
	@test -n "$(IVERILOG)" || { echo "no matching iverilog, see benches/icarus.py" >&2; exit 1; }
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $(COSIM_SOURCES)

# each target prints its bench's own report after signoff's verdict and fails when a row
# of that bench is missed
define bench
	signoff sim $(1) $(2) $(3) --out build/$(2); status=$$?; \
	for log in build/$(2)/spec/$(2)/*/command.log build/$(2)/spec/$(2)/*/post.log; do \
	    test -f $$log && { echo; echo "$$log:"; cat $$log; }; done; \
	exit $$status
endef

wake: cosim
	$(call bench,$(CONFIG),wake,--corner typical)

sine:
	$(call bench,$(CONFIG),sine,--corner typical)

powerdown:
	$(call bench,$(CONFIG),powerdown,--corner fast_hot)

# benches too long for CI
offset: cosim
	$(call bench,$(LONG),offset)

codewidth: cosim
	$(call bench,$(LONG),codewidth)

conversion:
	$(call bench,$(LONG),conversion,--corner typical)

logic:
	$(PYTHON) benches/logic/run.py
	$(PYTHON) benches/flow/run.py

model:
	$(call bench,$(CONFIG),model,--corner typical)

# the model's datasheet plot at typical
model-plot:
	MODEL_PLOT=doc/plots/model.png $(MAKE) model

layout:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

test:
	$(PYTHON) -m pytest -q tests

check: cosim test tables
	signoff run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

long: cosim tables
	signoff run $(LONG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

.PHONY: cosim wake offset codewidth conversion sine powerdown logic model model-plot layout test check long

# The amplifier built from its extracted cells: every primitive cell of a kit's amplifier drawn
# and extracted by signoff (capacitance only), the copy's operating point against the
# schematic's, each node's in-cell capacitance, the allowance file, the core and AC benches at
# every locked corner and binding crossing through signoff sim, and the benches' cost on one
# core. Then the sensitivities of phase and bandwidth to capacitance on the tail nodes and
# outputs at tt and the bandwidth-worst and phase-worst corners that the first part found. It
# writes <kit>.json and <kit>_sensitivity.json here, sizing/allowance_<kit>.toml, and the tables
# in doc/logamp.rst from every kit's results. Run after make all:
#   make -C doc/studies/cells KIT=sky130
# JOBS runs side by side, one thread a ngspice run.
ROOT = $(abspath $(CURDIR)/../../..)
OUT ?= $(ROOT)/build/studies/cells
SENSITIVITY_OUT ?= $(ROOT)/build/studies/sensitivity
PYTHON ?= $(ROOT)/build/venv/bin/python
KITS = sky130 sg13g2
KIT ?= $(KITS)
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))

.PHONY: all note $(KITS)

all: note

# the tables in doc/logamp.rst from every kit's results, after the kits that this run studies
note: $(KIT)
	cd $(ROOT) && $(PYTHON) -m tiles.logamp.studies.cells_doc

# one kit after the other, so that each kit's runs have the cores to themselves
sg13g2: $(filter sky130,$(KIT))

$(KITS):
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	cd $(ROOT) && OMP_NUM_THREADS=1 $(PYTHON) -m tiles.logamp.studies.cells --kit $@ --out $(OUT) --jobs $(JOBS)
	cd $(ROOT) && OMP_NUM_THREADS=1 $(PYTHON) -m tiles.logamp.studies.sensitivity --kit $@ --out $(SENSITIVITY_OUT) --jobs $(JOBS)

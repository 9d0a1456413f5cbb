# The crossings study: the core and AC benches at every crossing of the specification's ranges,
# the common mode moved at the three crossings of least margin and the mismatch yield at the
# worst conformity at minimum supply, through signoff sim. It writes <kit>.json here, and then
# doc/crossings.rst from every kit's results. Run from anywhere after make all:
#   make -C doc/studies/crossings KIT=sky130
# JOBS runs side by side, one thread a ngspice run.
ROOT = $(abspath $(CURDIR)/../../..)
OUT ?= $(ROOT)/build/studies/crossings
PYTHON ?= $(ROOT)/build/venv/bin/python
KITS = sky130 sg13g2
KIT ?= $(KITS)
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))

.PHONY: all note $(KITS)

all: note

# the note from every kit's results, after the kits that this run studies
note: $(KIT)
	cd $(ROOT) && $(PYTHON) -m tiles.logamp.studies.crossings_doc

# one kit after the other, so that each kit's runs have the cores to themselves
sg13g2: $(filter sky130,$(KIT))

$(KITS):
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	cd $(ROOT) && OMP_NUM_THREADS=1 $(PYTHON) -m tiles.logamp.studies.crossings_study --kit $@ --out $(OUT) --jobs $(JOBS)

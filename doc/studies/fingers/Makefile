# The extracted stand-in: each kit's rendered amplifier with every finger a device of its own,
# its operating point against the schematic's at tt, and the time of one run of each bench on
# one core. Run from the repository root after make all:
#   make -C doc/studies/fingers
ROOT = $(abspath $(CURDIR)/../../..)
RUN ?= $(ROOT)/build/studies/fingers
PYTHON ?= $(ROOT)/build/venv/bin/python
KITS = sky130 sg13g2

.PHONY: all $(KITS)

all: $(KITS)

# one kit after the other, so that each run has its core to itself
sg13g2: sky130

$(KITS):
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	cd $(ROOT) && $(PYTHON) -m tiles.logamp.studies.fingers --kit $@ --out $(RUN)

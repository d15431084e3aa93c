# ------------------------------------------------------------------
# Makefile  Build, test and sign off pipadrive
# ------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/pipadrive.toml
BENCHES := sparam sparam_q100 die loop burst step drive idle iq_temp iq_mc supply shutdown_drive model
CORNER  ?= tt
RUN     ?= build/signoff/pipadrive
LABEL   ?=
JOBS    ?= 3
OTHERS  := ss_hot,ss_cold,ff_cold,ff_hot
IREFS   := 25e-6,35e-6,50e-6
LAYOUTS := $(filter-out layout/devices.py layout/picture.py layout/lef.py,$(wildcard layout/*.py))
LEAVES  := $(filter-out layout/pipadrive.py,$(LAYOUTS))
BLOCKS  := $(filter-out signoff/pipadrive.toml %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps test blackbox layout lef picture plots signoff pending benches sizing crossings rc vswr off_state sweep two_tone iq_mc_100 iq_mc_corners iq_groups modes $(BENCHES) clean

all: test signoff

# Python packages of the measurement code
deps:
	$(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore -r requirements.txt

# measurement code
test: deps blackbox
	$(PYTHON) -m pytest -q tests

# the macro's blackbox as the SoC netlist reads it, failing on any warning
blackbox:
	yosys -q -e '.*' -p 'read_verilog -sv netlist/pipadrive.v; hierarchy -check -top pipadrive; check -assert'

# GDS of every drawn leaf and of the macro, and the macro's LEF abstract,
# built before any sign-off run
# Each script prints its wiring counts and current density, and fails on
# an overload. The macro reads the leaves' GDS, so it comes last.
layout: deps
	@set -e; for script in $(LEAVES) layout/pipadrive.py; do $(PYTHON) $$script; done
	$(PYTHON) layout/lef.py build/gds/pipadrive.gds pipadrive

# the committed LEF abstract renewed from the drawn macro
lef: layout
	cp build/lef/pipadrive.lef lef/pipadrive.lef

# pictures of the drawn macro and leaves, and the macro's floorplan, for
# the documents
picture: layout
	klayout -zz -r layout/picture.py
	$(PYTHON) doc/floorplan.py

# datasheet plots from a whole sign-off run, e.g. LABEL="whole sign-off of 529cf8a"
plots: deps
	$(PYTHON) doc/plots.py $(RUN) --label "$(LABEL)"

# every drawn block alone, then the whole sign-off at every corner
# Each configuration runs even when one before it fails, and make fails
# when any did.
signoff: deps layout
	@status=0; for config in $(BLOCKS) $(CONFIG); do \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# one bench at one corner while designing
$(BENCHES): deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

benches: $(BENCHES)

# mismatch with 100 fixed seeds, outside CI
iq_mc_100: deps layout
	signoff sim $(CONFIG) iq_mc --corner tt --samples 100 -j $(JOBS) --out build/iq_mc_100

# mismatch with 30 fixed seeds at the other corners, outside CI
iq_mc_corners: deps layout
	signoff sim $(CONFIG) iq_mc --corner $(OTHERS) --samples 30 -j $(JOBS) --out build/iq_mc_corners

# Iq spread of each device group alone, into doc/iq_contributors.md
iq_groups: deps layout
	$(PYTHON) benches/iq_groups.py 30 $(JOBS)

# datasheet figures of the power modes at tt, one run a value of IREF
# signoff sim exits 1 when a specification row misses, as the gain and
# output rows must below 50 uA, so make goes on to the second run.
modes: deps layout
	-signoff sim $(CONFIG) idle iq_mc sparam drive --corner tt --at iref=$(IREFS) -j $(JOBS) --out build/modes
	signoff sim $(CONFIG) sparam --corner $(OTHERS) --at iref=$(IREFS) -j $(JOBS) --out build/modes_corners

# shortest benches at the crossings of the ranges, into doc/crossings.md
crossings: deps layout
	$(PYTHON) benches/crossings.py

# small-signal benches on C-only and RC extractions, into doc/rc.md
rc: deps layout
	$(PYTHON) benches/rc.py

# ratings under a 3:1 and 6:1 output load at tt and ff_cold, into doc/vswr.md
vswr: deps layout
	$(PYTHON) benches/vswr.py $(JOBS)

# EN low under drive at the five corners, into doc/off_state.md
off_state: deps layout
	$(PYTHON) benches/off_state.py $(JOBS)

# level sweep at tt and ss_hot, into doc/sweep.md and doc/sweep.png
sweep: deps layout
	$(PYTHON) benches/sweep.py $(JOBS)

# transistor two-tone beside the model's intercept at tt, into doc/two_tone.md
two_tone: deps layout
	$(PYTHON) benches/two_tone.py

# gm/ID tables at tt
sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build

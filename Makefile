# ------------------------------------------------------------------
# Makefile  Build, test and sign off pipadrive
# ------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/pipadrive.toml
BENCHES := sparam loop burst step drive idle iq_temp iq_mc
CORNER  ?= tt

.PHONY: all deps test layout picture signoff pending benches sizing $(BENCHES) clean

all: test signoff

# Python packages of the measurement code
deps:
	$(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore -r requirements.txt

# measurement code
test: deps
	$(PYTHON) -m pytest -q tests

# GDS of the drawn core, built before any sign-off run
layout: deps
	$(PYTHON) layout/pa_core.py

# picture of the drawn core for the documents
picture: layout
	klayout -zz -r layout/picture.py

# drawn core, then the whole sign-off at every corner
signoff: deps layout
	signoff run signoff/pipadrive_core.toml
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# one bench at one corner while designing
$(BENCHES): deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

benches: $(BENCHES)

# gm/ID tables at tt
sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build

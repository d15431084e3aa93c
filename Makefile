# ------------------------------------------------------------------
# Makefile  Build, test and sign off pipadrive
# ------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/pipadrive.toml
BENCHES := sparam loop burst step drive idle iq_temp iq_mc
CORNER  ?= tt

.PHONY: all test signoff pending benches sizing $(BENCHES) clean

all: test signoff

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# whole sign-off, every corner
signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# one bench at one corner while designing
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

benches: $(BENCHES)

# gm/ID tables at tt
sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build

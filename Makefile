# dholna: build, test and sign-off targets

CONFIG := signoff/dholna.toml
BENCHES := ac noise balance stability wake sleep startup function oppoint
PYTHON ?= python3

.PHONY: all test signoff pending lock oppoint $(addprefix sim-,$(BENCHES)) clean

# Nothing is compiled yet: the cells are hand-written SPICE that signoff reads as they are.
all:
	@echo "dholna: SPICE cells need no build step"

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

pending:
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# one bench at the typical corner, while designing
$(addprefix sim-,$(BENCHES)): sim-%:
	signoff sim $(CONFIG) $* --corner tt

# device figures of the gain stage at the four corners, schematic only
oppoint:
	signoff sim $(CONFIG) oppoint

clean:
	rm -rf build .pytest_cache

# ------------------------------------------------------------------------------
# Makefile   Simulation, sign-off and tests of granite-bias
# ------------------------------------------------------------------------------
CONFIG  := signoff/granite_bias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
SAMPLES ?= 0
BENCHES := top gmr comp loop ramp pdrel line noise wells
PYTHON  ?= python3

.PHONY: sim check test pending $(BENCHES)

# twelve currents and gm*R at the typical corner
sim:
	signoff sim $(CONFIG) top --corner tt --samples 0
	signoff sim $(CONFIG) gmr --corner tt --samples 0

# whole sign-off of every configuration, then the tests
check:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# one bench at one corner while designing, e.g. make loop CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# ------------------------------------------------------------------------------
# Makefile   Simulation, sign-off and tests of granite-bias
# ------------------------------------------------------------------------------
CONFIG  := signoff/granite_bias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
SAMPLES ?= 0
BENCHES := top gmr comp loop ramp pdrel pulse line psrr noise wells model trim trim_step
LEAVES  := gb_rdeg gb_core gb_ota gb_startup gb_dist
PYTHON  ?= python3
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim check test pending layout crossings clients mismatch-long plots $(BENCHES)

# twelve currents and gm*R at the typical corner, on the drawn leaves
sim: layout
	signoff sim $(CONFIG) top --corner tt --samples 0
	signoff sim $(CONFIG) gmr --corner tt --samples 0

# drawn leaves, built from their scripts into build/layout
layout: $(LEAVES:%=build/layout/%.gds)

# Each leaf is built in an empty folder of its own, because Magic reads back
# any .mag left by an earlier run and paints it under the new layout.
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$*.work $@ && mkdir -p build/layout/$*.work
	cd build/layout/$*.work && $(MAGIC) ../../../layout/$*.tcl > ../$*.log 2>&1 || { tail -20 ../$*.log; exit 1; }
	@test -s build/layout/$*.work/$*.gds || { echo "layout: $* wrote no GDS"; exit 1; }
	mv build/layout/$*.work/$*.gds $@

# whole sign-off of every configuration, then the tests
check: layout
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

# shortest bench of each block at the crossing corners, outside CI
CROSSINGS := ss_cold_rlow,ff_hot_low,ff_hot_rhigh,sf_cold_low,fs_hot_low,ss_hot_low
crossings: layout
	signoff sim benches/crossings.toml top gmr comp loop pdrel trim --corner $(CROSSINGS) \
		--samples 0 --out build/crossings

# gm*R of client devices on the outputs at the three corners and the
# crossings, outside CI
clients: layout
	signoff sim benches/crossings.toml clients --corner tt,ss_cold,ff_hot,$(CROSSINGS) \
		--samples 0 -j 2 --out build/clients

# 600 mismatch samples of the top bench at tt, outside CI: seeds 1 to 300
# and 301 to 600 apart, then together
SAMPLE_LOG := build/mismatch/spec/top/tt_sample_%g/post.log
mismatch-long: layout
	signoff sim $(CONFIG) top --corner tt --samples 600 --out build/mismatch
	$(PYTHON) benches/measure.py spread $$(seq -f $(SAMPLE_LOG) 1 300)
	$(PYTHON) benches/measure.py spread $$(seq -f $(SAMPLE_LOG) 301 600)
	$(PYTHON) benches/measure.py spread $$(seq -f $(SAMPLE_LOG) 1 600)

# datasheet plots into doc/, from runs in build/plots
plots: layout
	$(PYTHON) doc/plots/make_plots.py

# one bench at one corner while designing, e.g. make loop CORNER=ss_cold
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# pa60 build: netlists, benches and sign-off

SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= 8

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MERGED := build/extracted/trim_dac.merged.spice build/extracted/bias_buffer.merged.spice \
	build/extracted/supply_decap.merged.spice build/extracted/bias_filter.merged.spice \
	build/extracted/bias_replica.merged.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist layout feeds layout-plots curves test typical check signoff review-cases trim-samples psrr-paths crossings p1db-hold \
	unit-nx model-compression model-supply model-ripple tune feed-sweep p1db-free clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a ~/.xschem when several start at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc | build/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

build/xschem build/layout:
	mkdir -p $@

layout: $(LAYOUTS) $(MERGED)

build/layout/npn13g2_nx%.gds: layout/npn13g2.py | build/layout
	klayout -b -r $< -rd nx=$*

# the kit's npn13G2 cells that the scripts read
build/layout/pa_unit.gds: build/layout/npn13g2_nx4.gds
build/layout/bias_replica.gds: build/layout/npn13g2_nx1.gds

# The feed test cell reads the unit and has no configuration, so the kit's
# deck is run on it here, without density as signoff's drc does for a block
# that is not a finished tile. Any marker fails, and so does a missing report.
build/layout/feed_cell.gds: build/layout/pa_unit.gds

layout: build/drc/feed_cell.ok

build/drc/feed_cell.ok: build/layout/feed_cell.gds layout/drc_markers.py
	rm -rf build/drc/feed_cell $@
	mkdir -p build/drc
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$< --topcell=feed_cell --mp=1 \
		--no_density --run_dir=build/drc/feed_cell > build/drc/feed_cell.log 2>&1 || true
	$(PYTHON) layout/drc_markers.py build/drc/feed_cell/feed_cell_feed_cell_full.lyrdb \
		|| { echo "see build/drc/feed_cell.log"; exit 1; }
	touch $@

# The kit's antenna deck on every drawn block but the feed test cell, each in a
# run folder of its own. The deck exits 1 on errors as well as on markers, so
# the report is the verdict, and a missing or unreadable one fails.
ANTENNAS := $(patsubst build/layout/%.gds,build/antenna/%.ok,$(filter-out build/layout/feed_cell.gds,$(LAYOUTS)))

layout: $(ANTENNAS)

build/antenna/%.ok: build/layout/%.gds layout/drc_markers.py
	rm -rf build/antenna/$* $@
	mkdir -p build/antenna
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$< --topcell=$* --antenna_only --mp=1 \
		--run_dir=build/antenna/$* > build/antenna/$*.log 2>&1 || true
	$(PYTHON) layout/drc_markers.py build/antenna/$*/$*_$*_antenna.lyrdb \
		|| { echo "see build/antenna/$*.log"; exit 1; }
	touch $@

# One Magic script a block. Magic writes rppd without EXTBlock, which LVS
# needs to see the resistor, so a KLayout step adds it.
build/layout/%.gds: layout/%.tcl layout/extblock.py | build/layout
	rm -f $@
	$(MAGIC) $< </dev/null
	@test -f $@ || { echo "$< wrote no $@"; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# Magic's netlist from the block's own configuration, its MOS fingers merged
# and its devices given the schematic's names (the replica's two npn13G2 share
# every net, and the benches probe xrep.xq1.t). The small leaves are signed
# off together, so their configuration is named apart.
CONFIG_supply_decap := rf_passives
CONFIG_bias_filter := filters
CONFIG_bias_replica := replica
config = $(or $(CONFIG_$1),$1)

.SECONDEXPANSION:
build/extracted/%.merged.spice: build/layout/%.gds layout/merge_fingers.py signoff/$$(call config,$$*).toml \
		build/xschem/%.spice
	signoff extract signoff/$(call config,$*).toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/xschem/$*.spice $@

test:
	$(PYTHON) -m pytest -q tests

# Extraction gives the units no inductance, so the partial-element calculation
# over the drawn test cell stands in: pa60_core and the unit's bench must carry
# the feeds it computes.
feeds: build/drc/feed_cell.ok
	$(PYTHON) layout/feeds.py build/layout/feed_cell.gds --check spice/pa60_core.spice --check benches/pa_unit.sp

# the whole amplifier at typical: a 60 GHz tone with the bias running
typical: netlist
	signoff sim signoff/pa60.toml tone --corner tt

signoff: netlist layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

check: netlist layout feeds test signoff

# outside CI: the review's failing cases, each on a patched copy
review-cases: netlist
	@for patch in tests/cases/*.patch; do tests/cases/run_case.sh $$(basename $$patch .patch); done

# outside CI: 200 fixed-seed mismatch samples of the trim at tt, ss_cold and ff_cold
trim-samples: netlist
	@for corner in tt ss_cold ff_cold; do \
		signoff sim signoff/pa60.toml trim --corner $$corner --samples 200 -j $(JOBS) --out build/trim_samples/$$corner; done
	$(PYTHON) -m pa60.trim_records build/trim_samples/tt build/trim_samples/ss_cold build/trim_samples/ff_cold

# outside CI: supply rejection path by path, and the unit's MSG against its size
psrr-paths: netlist
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do signoff sim signoff/pa60.toml psrr_paths --corner $$corner | head -n 1; done

# outside CI: each block's shortest bench at the crossings of the specified ranges
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,ss_hot_bcs_passives,ff_cold_wcs_passives
crossings: netlist layout
	@for bench in sparam loop dac bias; do \
		signoff sim tests/crossings/pa60_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 \
			--out build/crossings/$$bench | grep -v '^ *$$'; done

# outside CI: the lines retuned on the computed feeds, over the five corners, the crossings and
# the feed window. TUNE_FLAGS=--write puts the chosen values into spice/pa60_core.spice,
# --unit tunes the unit's ballast bypass as well (its layout and schematic take it by hand),
# --load-aim holds the collector's parallel load at 60 GHz and --window-raise lifts the
# window's K and mu aims.
# The margin rows can miss before a retune, so signoff sim's exit status is not the test: the
# tuner refuses a folder without decks, and counts a deck without figures as a deep miss.
TUNE_EVALUATIONS ?= 150
tune: netlist layout
	rm -rf build/tune
	mkdir -p build/tune
	-signoff sim signoff/pa60.toml sparam --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/tune/corners \
		> build/tune/corners.log
	-signoff sim tests/crossings/pa60_crossings.toml sparam --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/tune/crossings > build/tune/crossings.log
	set -o pipefail; $(PYTHON) -m pa60.tune build/tune/corners/spec/sparam --crossings build/tune/crossings/spec/sparam \
		--evaluations $(TUNE_EVALUATIONS) --jobs $(JOBS) $(TUNE_FLAGS) | tee build/tune/tune.log

# outside CI: S21 at ss_hot and K at ff_cold with each feed from 0.5 to 2 times its computed
# value, the others at theirs, and the datasheet's doc/pa60_feeds.png from them. The far ends
# miss rows on purpose, so signoff sim's exit status is not the test: the values file is.
FEED_SCALES := 0.5,0.6,0.7,0.85,1,1.15,1.3,1.6,2
feed-sweep: netlist layout
	rm -rf build/feed_sweep
	mkdir -p build/feed_sweep
	@for feed in b c e; do \
		others=$$(for other in b c e; do [ $$other = $$feed ] || echo "--at feed_$$other=1"; done); \
		signoff sim signoff/pa60.toml sparam_window --corner ss_hot,ff_cold --samples 0 -j $(JOBS) \
			--at feed_$$feed=$(FEED_SCALES) $$others --at code=16 --out build/feed_sweep/$$feed \
			> build/feed_sweep/$$feed.log; \
		test -s build/feed_sweep/$$feed/spec/values.csv || { echo "no values from the $$feed sweep"; exit 1; }; \
	done
	$(PYTHON) doc/plot_feeds.py build/feed_sweep

# outside CI: the level nearest P1dB held for 10 ns, DC power against the sweep's
p1db-hold: netlist layout
	signoff sim signoff/pa60.toml p1db_hold --corner tt --out build/p1db_hold

# outside CI: the level nearest P1dB left free for 100 ns from the state that the sweep accepted;
# it fails if the filter or the die temperature moves past the sweep's tolerance
p1db-free: netlist layout
	signoff sim signoff/pa60.toml p1db_free --corner tt --out build/p1db_free

unit-nx: netlist
	signoff sim signoff/pa60.toml unit_nx --corner ss_hot

# outside CI: records of the model, fitted at the five corners by its own bench
comma := ,
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_FITS := $(foreach corner,$(subst $(comma), ,$(MODEL_CORNERS)),build/model/spec/model/$(corner)/model.json)

build/model/fitted: benches/model.py pa60/model.py pa60/drive.py | netlist layout
	rm -rf build/model
	signoff sim signoff/pa60.toml model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model
	touch $@

# full AM-AM and AM-PM from -20 to +12 dBm in
model-compression: build/model/fitted
	@for fit in $(MODEL_FITS); do $(PYTHON) -m pa60.model compression $$fit; done | tee build/model/compression.csv

# gain, Psat and output at the P1dB drive over 1.14 to 1.26 V
model-supply: build/model/fitted
	@for fit in $(MODEL_FITS); do $(PYTHON) -m pa60.model supply $$fit; done | tee build/model/supply.csv

# AM sidebands of a 10 mV peak, 10 MHz ripple on VDD against drive
model-ripple: build/model/fitted
	@for fit in $(MODEL_FITS); do $(PYTHON) -m pa60.model ripple $$fit --ripple-mv 10; done | tee build/model/ripple.csv

# outside CI: doc/CELL_layout.png of every drawn block
layout-plots: layout
	@for gds in $(LAYOUTS); do klayout -b -r doc/plot_layout.py -rd cell=$$(basename $$gds .gds); done

# outside CI: quiescent current against code at 27 C and 1.2 V, then the datasheet's
# doc/pa60_*.png from a sign-off run (CURVES_PSRR names another run of psrr if need be)
CURVES_RUN ?= build/signoff/pa60/spec
curves: netlist layout
	signoff sim signoff/pa60.toml iq_code --corner tt,ss_cold,ff_cold --at temp=27 --at vdd=1.2 --samples 0 \
		--out build/curves/iq_code
	$(PYTHON) doc/plot_curves.py $(CURVES_RUN) --iq-code build/curves/iq_code/spec $(if $(CURVES_PSRR),--psrr $(CURVES_PSRR))

clean:
	rm -rf build

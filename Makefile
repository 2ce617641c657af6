# ----------------------------------------------------------------------------
# Makefile    Ambrel benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/ambrel.toml
BENCHES := function gain follower loop psrr ripple noise startup supply bias_start power_up enable deglitch limit loff rld
CORNER  := typ
DRAWN   := ambrel_bias ambrel_stage1 ambrel_stage2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

OUTSIDE   := benches/outside.toml
CROSSINGS := x_slow_cold_hv x_fast_hot_lv x_ff_wcs x_ss_bcs
CROSSED   := power_up bias_start follower loop gain startup rld limit loff deglitch
RECORDS   := build/records
CURVED    := loop startup noise rld loff

.PHONY: all deps build layout typ bench test signoff mismatch crossings inn-sweep ecg plots curves clean

all: test

# Python modules of the layout scripts and the datasheet's curves
deps:
	@python3 -c "import klayout.db, klayout.lay" 2>/dev/null || python3 -m pip install -q klayout
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib

# The benches simulate the SPICE netlists as written, so only the layouts
# are built.
build: layout

# drawn cells, written by Magic into build/layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/rhigh_fix.py | deps
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	python3 layout/rhigh_fix.py $@

# whole driver at one corner, nominal devices
typ: layout
	@status=0; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || status=1; \
	done; exit $$status

# one bench, e.g. make bench BENCH=loop CORNER=fast_hot
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# known-answer cases of the bench measurements and of layout/rules.py
# (its layouts are written to build/rules_cases)
test: deps
	python3 tests/run_cases.py

signoff: layout
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------

# 100 fixed-seed samples: gain error and the held fault current at both
# extremes, output offset and start-up at typ, and the ladder alone
mismatch: layout
	mkdir -p $(RECORDS)
	for corner in slow_cold fast_hot; do \
	  signoff sim $(CONFIG) gain --corner $$corner --samples 100 > $(RECORDS)/gain_$$corner.log || exit 1; \
	  python3 benches/stats.py build/signoff/ambrel.sim.gain/spec/gain/$${corner}_sample_*/run.log \
	    -- slope_g10 slope_g40 error_g10_pct error_g40_pct > $(RECORDS)/gain_$$corner.txt || exit 1; \
	done
	signoff sim $(CONFIG) startup --corner typ --samples 100 > $(RECORDS)/startup_typ.log
	python3 benches/stats.py build/signoff/ambrel.sim.startup/spec/startup/typ_sample_*/run.log \
	  -- out_error_final_mv settled settle_us wake_step_mv > $(RECORDS)/startup_typ.txt
	for corner in slow_cold fast_hot; do \
	  signoff sim $(CONFIG) limit --corner $$corner --samples 100 > $(RECORDS)/limit_$$corner.log || exit 1; \
	  python3 benches/stats.py build/signoff/ambrel.sim.limit/spec/limit/$${corner}_sample_*/run.log \
	    -- i_short_vss_ua i_short_vdd_ua i_mid_up_ua i_mid_down_ua current_max_ua current_min_ua > $(RECORDS)/limit_$$corner.txt || exit 1; \
	done
	signoff sim $(OUTSIDE) ladder --corner typ --samples 0 > $(RECORDS)/ladder_nominal.log
	signoff sim $(OUTSIDE) ladder --corner typ --samples 100 > $(RECORDS)/ladder_typ.log
	python3 benches/stats.py build/signoff/outside.sim.ladder/spec/ladder/typ_sample_*/run.log \
	  -- rin_kohm r1_mohm r2_mohm ratio_g10 ratio_g40 > $(RECORDS)/ladder_typ.txt
	cat $(RECORDS)/*.txt

# each block's shortest benches at the crossings of the ranges
crossings: layout
	mkdir -p $(RECORDS)
	rm -f $(RECORDS)/crossings.log
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSED); do \
	  signoff sim $(OUTSIDE) $$bench --corner $$corner --samples 0 >> $(RECORDS)/crossings.log 2>&1 || status=1; \
	done; done; cat $(RECORDS)/crossings.log; exit $$status

# loop margin at -10 against added SUM capacitance, with and without Clead
inn-sweep: layout
	mkdir -p $(RECORDS)
	rm -f $(RECORDS)/inn_sweep.log
	for corner in typ slow_cold fast_hot; do \
	  signoff sim $(OUTSIDE) inn_sweep --corner $$corner --samples 0 >> $(RECORDS)/inn_sweep.log 2>&1 || exit 1; \
	done; cat $(RECORDS)/inn_sweep.log

# one second of ECG common mode on the model, parameterised at typ by the
# model bench
ECG_PARAMETERS := build/signoff/ambrel.sim.model/spec/model/typ

ecg: layout
	signoff sim $(CONFIG) model --corner typ
	python3 model/ecg.py $(ECG_PARAMETERS) build/ecg

# pictures of the drawn cells for the datasheet
plots: layout
	python3 layout/plot.py $(DRAWN)

# typical curves for the datasheet, from nominal runs at typ
curves: layout
	for bench in $(CURVED); do \
	  signoff sim $(CONFIG) $$bench --corner typ --samples 0 || exit 1; \
	done
	python3 doc/curves.py $(CURVED:%=build/signoff/ambrel.sim.%/spec) doc

clean:
	rm -rf build

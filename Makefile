# ----------------------------------------------------------------------------
# Makefile    Ambrel benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/ambrel.toml
BENCHES := function gain follower loop psrr ripple noise startup supply bias_start power_up
CORNER  := typ

.PHONY: all build typ bench test signoff clean

all: test

# The cells and benches are netlists that ngspice reads as they are, so
# there is nothing to compile yet.
build:
	@echo "build: nothing to compile, the SPICE netlists are simulated as written"

# whole driver at one corner, nominal devices
typ:
	@status=0; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || status=1; \
	done; exit $$status

# one bench, e.g. make bench BENCH=loop CORNER=fast_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# known-answer cases of the bench measurements
test:
	python3 tests/run_cases.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# ---------------------------------------------------------------------------------------------
# Makefile: tests, sign-off, loop run and plots
# ---------------------------------------------------------------------------------------------
CONFIG := signoff/jolt.toml
BENCH ?= vco
CORNER ?= tt
SIM := build/signoff/jolt.sim

.PHONY: loop test pytest sim plots tuning

# transistor loop, typical
loop:
	signoff sim $(CONFIG) loop --corner tt
	python3 model/plot_lock.py $(SIM).loop/spec/loop/tt doc/plots/lock_tt.png

tuning:
	signoff sim $(CONFIG) vco --corner tt
	python3 benches/plot_tuning.py $(SIM).vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png

plots: loop tuning

# measurement tests first
pytest:
	python3 -m pytest -q tests

# two ngspice jobs a bench
test: pytest
	JOLT_JOBS=2 signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

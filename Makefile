# Jolt-Replica: the two set-up commands of the README, and one bench at one corner.
#   make loop                      the whole transistor loop at typical, locked, and its plots
#   make test                      the whole sign-off (signoff run); ends SIGNOFF OPEN or PASS
#   make sim BENCH=vco CORNER=tt   one bench at one corner while designing
CONFIG := signoff/jolt.toml
BENCH ?= vco
CORNER ?= tt
SIM := build/signoff/jolt.sim

.PHONY: loop test sim plots tuning

loop:
	signoff sim $(CONFIG) loop --corner tt
	python3 model/plot_lock.py $(SIM).loop/spec/loop/tt docs/plots/lock_tt.png

tuning:
	signoff sim $(CONFIG) vco --corner tt
	python3 benches/plot_tuning.py $(SIM).vco/spec/vco/tt/tuning.csv docs/plots/tuning_tt.png

plots: loop tuning

# signoff runs the corners of every bench side by side, one core each; each bench then runs at
# most two ngspice processes at once (JOLT_JOBS), so the machine is not oversubscribed.
test:
	JOLT_JOBS=2 signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

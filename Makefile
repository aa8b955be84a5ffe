# ---------------------------------------------------------------------------------------------
# Makefile: tests, sign-off, loop run and plots
# ---------------------------------------------------------------------------------------------
CONFIG := signoff/jolt.toml
BENCH ?= vco
CORNER ?= tt
SIM := build/signoff/jolt.sim
PYTHON_EXE ?= python3

CONFIGS := div_head replica jolt

.PHONY: loop test pytest sim plots tuning layout flow crossings crossings-table

# drawn cells: build/gds/*.gds
layout:
	$(PYTHON_EXE) layout/div_head.py
	$(PYTHON_EXE) layout/replica.py

# control logic through OpenROAD, Magic and Netgen: build/flow
flow:
	python3 flow/flow.py

# transistor loop, typical
loop: layout
	signoff sim $(CONFIG) loop --corner tt
	python3 model/plot_lock.py $(SIM).loop/spec/loop/tt doc/plots/lock_tt.png

tuning: layout
	signoff sim $(CONFIG) vco --corner tt
	python3 benches/plot_tuning.py $(SIM).vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png

plots: loop tuning

# measurement tests
pytest:
	python3 -m pytest -q tests

# measurement tests beside three configurations, a log each; two ngspice jobs a bench
test: layout
	@mkdir -p build/logs
	$(MAKE) -k -j4 pytest $(CONFIGS:%=signoff-%)

signoff-%:
	JOLT_JOBS=2 signoff run signoff/$*.toml > build/logs/$*.log 2>&1; rc=$$?; \
	  echo "signoff/$*.toml: $$(grep -E '^SIGNOFF ' build/logs/$*.log | tail -n 1) (exit $$rc)"; exit $$rc

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# crossing corners x1 and x2: each block's shortest bench, outside CI (doc/crossings.md)
CROSSINGS ?= crossings:bias crossings:blocks crossings:lpf crossings:pump crossings:hold crossings:divider_direct \
	crossings_replica:ring crossings:divider crossings:vco crossings_div_head:head

crossings: layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@git describe --always --dirty > build/crossings/commit.txt
	@for run in $(CROSSINGS); do conf=$${run%%:*}; bench=$${run##*:}; \
	  for corner in x1 x2; do \
	    JOLT_JOBS=2 signoff sim signoff/$$conf.toml $$bench --corner $$corner -j 2 \
	      --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    echo "$$bench $$corner: exit $$? (build/crossings/$$bench.$$corner.log)"; \
	  done; done
	$(MAKE) crossings-table

# doc/crossings.md's table from build/crossings
crossings-table:
	python3 doc/crossings.py build/crossings

# fortrim_deltasigma
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: help test unit layout signoff sim-tt mismatch clean

help: ## List the targets
	@grep -E '^[a-z-]+:.*## ' Makefile | sed 's/:.*## /\t/'

test: unit signoff ## Run the Python tests, then signoff on every configuration

unit: ## Run the Python tests
	python3 -m pytest -q tests

layout: ## Draw the first integrator and its OTA in Magic, GDS in build/layout
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && printf 'source ../../layout/int1.tcl\nquit -noprompt\n' | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1
	@grep -E '^(ota|int1):' build/layout/magic.log
	@test -s build/layout/ota.gds && test -s build/layout/int1.gds || \
	  { grep -iE 'error|wrong|invalid' build/layout/magic.log | head -20; exit 1; }

# The configurations run side by side, because the modulator's three long runs
# leave cores idle that the other configurations can use.
signoff: ## Run signoff on every configuration in signoff/
	@mkdir -p build/logs
	@pids=""; for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

sim-tt: ## Run the whole modulator at the typical corner
	signoff sim signoff/fortrim.toml modulator_dc --corner tt

mismatch: ## Run the untrimmed offset over 100 seeds at the typical corner
	-signoff sim signoff/fortrim.toml int1_offset --corner tt --samples 100
	python3 -m fortrim.mismatch build/signoff/fortrim.sim.int1_offset/spec/values.csv 100

clean: ## Remove the build folder
	rm -rf build

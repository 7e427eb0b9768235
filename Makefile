# fortrim_deltasigma
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: help test unit signoff sim-tt mismatch clean

help: ## List the targets
	@grep -E '^[a-z-]+:.*## ' Makefile | sed 's/:.*## /\t/'

test: unit signoff ## Run the Python tests, then signoff on every configuration

unit: ## Run the Python tests
	python3 -m pytest -q tests

signoff: ## Run signoff on every configuration in signoff/
	@for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

sim-tt: ## Run the whole modulator at the typical corner
	signoff sim signoff/fortrim.toml modulator_dc --corner tt

mismatch: ## Run the untrimmed offset over 100 seeds at the typical corner
	-signoff sim signoff/fortrim.toml int1_offset --corner tt --samples 100
	python3 -m fortrim.mismatch build/signoff/fortrim.sim.int1_offset/spec/values.csv 100

clean: ## Remove the build folder
	rm -rf build

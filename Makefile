# fortrim_deltasigma
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: help test unit layout extract signoff sim-tt mismatch sndr-sweep trim trim-curve step-waves plots decimator decimator-flow clean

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

# signoff/int1.toml holds no extracted key, so signoff extract gives Magic's own
# netlist, and the models configuration simulates it with its fingers joined.
extract: layout ## Extract the drawn cells, fingers joined, netlists in build/joined
	rm -rf build/joined
	signoff extract signoff/int1.toml int1 ota
	for cell in int1 ota; do \
	  python3 -m fortrim.fingers build/extracted/$$cell.spice build/joined/$$cell.spice || exit 1; \
	done

# The configurations run side by side on eight cores. The models configuration
# takes seven slots and each drawn one a single slot, so that the modulator's three
# transistor decks, which set the wall time, share their cores little.
signoff: extract ## Run signoff on every configuration in signoff/
	@mkdir -p build/logs
	@pids=""; for config in $(RUNS); do \
	  case $$config in signoff/fortrim.toml) jobs=7 ;; *) jobs=1 ;; esac; \
	  echo "signoff run $$config -j $$jobs"; \
	  signoff run $$config -j $$jobs > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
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

decimator: ## Run the decimator testbench around the modulator model
	bash benches/decimator_tb.sh

decimator-flow: ## Take the decimator through the stock flow, results in build/decimator_flow
	rm -rf build/decimator_flow
	bash flow/run_flow.sh

# The sweep runs the block decks at each corner through model_sndr, then the model
# at every level on the same parameters.
SNDR_CONFIG ?= signoff/fortrim.toml
SNDR_FLAGS ?=
sndr-sweep: ## Run the model from -80 dBFS to 0 dBFS at tt and slow, CSV in build/sndr_sweep.csv
	@mkdir -p build/waves
	for corner in tt slow; do \
	  MODEL_SNDR_SWEEP=$(CURDIR)/build/sndr_sweep_$$corner.csv \
	  MODEL_SNDR_BITS=$(CURDIR)/build/waves/model_bits_$$corner.txt \
	    signoff sim $(SNDR_CONFIG) model_sndr --corner $$corner $(SNDR_FLAGS) || exit 1; \
	done
	{ head -n 1 build/sndr_sweep_tt.csv; tail -q -n +2 build/sndr_sweep_tt.csv build/sndr_sweep_slow.csv; } \
	  > build/sndr_sweep.csv
	@cat build/sndr_sweep.csv

# The curve is no row of the specification, so its bench joins a copy of the
# models configuration in build/ and stays out of signoff run.
trim-curve: ## Run int1's offset at nine trim codes, extracted, at tt without mismatch, in build/trim_curve
	@mkdir -p build
	{ cat signoff/fortrim.toml; printf '%s\n' '' '[[bench]]' 'name = "trim_curve"' \
	  'command = "python3 -m fortrim.trim_curve"' 'cell = ["int1", "ota", "bias", "refdiv", "clockgen"]' \
	  'minutes = 30'; } > build/trim_curve.toml
	signoff sim build/trim_curve.toml trim_curve --corner tt --samples 0 -j 1 --out build/trim_curve

# signoff sim exits non-zero when a row misses (boost_delay is pending), so the
# target asks instead that the run read its settling time and wrote its waves.
step-waves: ## Run int1_step at the slow corner with its waves in build/waves, run in build/plot_step_slow
	@mkdir -p build/waves
	rm -rf build/waves/int1_step_slow.txt build/plot_step_slow
	-INT1_STEP_WAVES=$(CURDIR)/build/waves/int1_step_slow.txt \
	  signoff sim signoff/fortrim.toml int1_step --corner slow --samples 0 -j 1 --out build/plot_step_slow
	grep -q '^int1_settling,slow,' build/plot_step_slow/spec/values.csv
	test -s build/waves/int1_step_slow.txt

# The runs go one after another, because sndr-sweep and trim-curve each take two cores.
plots: ## Make the datasheet plots in doc/ from their runs
	$(MAKE) layout
	$(MAKE) sndr-sweep
	$(MAKE) trim-curve
	$(MAKE) step-waves
	python3 -m fortrim.plots spectrum
	python3 -m fortrim.plots sndr-level
	python3 -m fortrim.plots trim-curve
	python3 -m fortrim.plots settling

trim: ## Run the trim search over the 10 fixed seeds at the typical corner
	signoff sim signoff/fortrim.toml trim_search --corner tt --samples 10

clean: ## Remove the build folder
	rm -rf build

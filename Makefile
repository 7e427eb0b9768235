# fortrim_deltasigma
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: test unit signoff sim-tt clean

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

sim-tt:
	signoff sim signoff/fortrim.toml modulator_dc --corner tt

clean:
	rm -rf build

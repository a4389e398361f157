# twinsar: build the co-simulated controller, run the benches and the tests.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all top test check signoff pytest clean

all: cosim layout

include mk/cosim.mk
include mk/layout.mk

# MAIN JOB
top: cosim
	signoff sim signoff/twinsar.toml top --corner tt

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: pytest signoff

clean:
	rm -rf build

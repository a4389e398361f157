# twinsar: build the co-simulated controller, run the benches and the tests.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

OUT ?= build/signoff
JOBS ?= 3

.PHONY: all top model test check signoff pytest clean crossed pd-pulse delay-sweep levels sine

all: cosim layout

include mk/cosim.mk
include mk/layout.mk
include mk/logic.mk

# MAIN JOB
top: cosim
	signoff sim signoff/twinsar.toml top --corner tt

# REAL-NUMBER MODEL
# Fits at the corner and sample, then the model in Icarus; --samples 1 is refused, so two samples.
model: layout
	signoff sim signoff/twinsar.toml model --corner tt --samples 2 -j 2 --out $(OUT)/model

# RUNS OUTSIDE CI
# Their results are recorded in doc/crossed-corners.md and the design notes.
crossed: cosim
	signoff run runs/crossed.toml --out $(OUT)/crossed -j $(JOBS)

# A coherent sine near Nyquist through the whole circuit at each corner, against an ideal quantizer of its own
# sampled inputs and the model; about an hour and a half of CPU a corner.
SINE_CORNERS := tt ss_cold ff_hot
sine: $(patsubst %,sine-%,$(SINE_CORNERS))

sine-%: cosim layout
	signoff sim runs/outside.toml sine --corner $* --out $(OUT)/sine/$*

PD_CORNERS ?= tt,ss_cold,ff_hot

pd-pulse: cosim layout
	signoff sim runs/outside.toml pd_pulse pd_long --corner $(PD_CORNERS) --out $(OUT)/pd-pulse -j $(JOBS)

delay-sweep: cosim
	signoff sim runs/outside.toml delay_sweep --corner tt --at output_delay=0,1e-10,2e-10,3e-10 \
		--out $(OUT)/delay-sweep -j $(JOBS)

# LEVELS
# The staircase's includes are made from its table; tests/test_levels.py checks that they agree.
levels:
	$(PYTHON) -m twinsar.levels > benches/levels.inc
	$(PYTHON) -m twinsar.levels input > benches/top_input.inc

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the whole-circuit runs start at once; their outputs stay whole.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
JOBS_twinsar ?= $(shell nproc)
JOBS_sampler ?= 2
JOBS_comparator ?= 2

.PHONY: $(SIGNOFF_RUNS)
signoff: cosim layout
	@status=0; $(MAKE) --no-print-directory -k -j 3 -O $(SIGNOFF_RUNS) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# signoff's own commands start make again (logic, flow): they must not join this make's job server.
$(SIGNOFF_RUNS): signoff-%:
	@echo "== signoff run signoff/$*.toml"; env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
		signoff run signoff/$*.toml -j $(or $(JOBS_$*),2)

check: pytest signoff

clean:
	rm -rf build

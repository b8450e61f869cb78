# Lomvar: per-tile clock IP, a TDC-based all-digital PLL on ASAP7.
#
#   make lock     the whole transistor loop locking at 5.0 GHz at the typical corner (bench `loop`):
#                 prints lock time, power and the edge tool's jitter figures
#   make test     what CI runs: the C++ tools and the loop model with their tests, the cosim
#                 library, then both sign-off runs side by side (`signoff run` over every bench
#                 and corner at wires = 1 and with `-D wires=2`; the logic bench only at
#                 wires = 1), and the pending list
#
# Other targets: tools, model, tools-test, rtl, rtl-test, dco (CORNER=tt|ss|ff), flow, signoff, plots,
# clean.

SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
JOBS    ?= 8
# make test's two sign-off runs side by side: 4 jobs each, 8 on the 8 cores. With the DCO's regulator
# and drivers in every deck the whole-loop benches are CI's critical path: at 5 + 4 jobs (run R-4)
# the loop bench shared its core and took about 22 s a simulated ns, and the run came to about 120
# minutes; at one job a core the loop bench runs at its own speed. The time-outs (`minutes` in
# signoff/lomvar.toml) are set from the runs' times.
JOBS_W1 ?= 4
JOBS_W2 ?= 4
CONFIG  := signoff/lomvar.toml

.PHONY: all tools model tools-test rtl rtl-test lock dco flow signoff test plots clean

all: tools model rtl

tools:
	cmake -S tools -B build/tools -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/tools -j $(JOBS)

# The C++ loop model around the Verilated logic (model/README.md): build/model/lomvar_model.
model:
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/model -j $(JOBS)

tools-test: tools model
	ctest --test-dir build/tools --output-on-failure
	ctest --test-dir build/model --output-on-failure

rtl:
	bash rtl/cosim/build.sh

rtl-test:
	bash rtl/tests/run.sh

lock: tools rtl
	signoff sim $(CONFIG) loop --corner tt

dco:
	signoff sim $(CONFIG) dco --corner $(CORNER)

# The logic through the ASAP7 OpenROAD flow (docs/flow.md): synthesis to detailed route, then the
# routed design timed at the slow and fast corners. Not in `make test`: a whole run takes about 84
# minutes on two cores (run F-5; signoff/pending, flow_budget). FLOW_CORES threads.
FLOW_CORES ?= 2
flow:
	LOMVAR_FLOW_CORES=$(FLOW_CORES) bash benches/flow.sh --out build/flow

# The two sign-off runs side by side, sharing the cores: the specification's wire load (folder
# build/signoff/lomvar-w1/) and every local net's wire load doubled (`-D wires=2`, folder
# build/signoff/lomvar-w2/). Each run's lines stream with a prefix (w1| or w2|) and go whole to
# build/signoff-wN.log; the last lines are both verdicts, then the pending list. Only SIGNOFF PASS
# is signed off; the target fails if either run fails.
signoff: tools model rtl
	@mkdir -p build
	@( set -o pipefail; signoff run $(CONFIG) -j $(JOBS_W1) 2>&1 | tee build/signoff-w1.log | sed -u 's/^/w1| /' ) & p1=$$!; \
	( set -o pipefail; signoff run $(CONFIG) -D wires=2 -j $(JOBS_W2) 2>&1 | tee build/signoff-w2.log | sed -u 's/^/w2| /' ) & p2=$$!; \
	wait $$p1; s1=$$?; wait $$p2; s2=$$?; \
	echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending; \
	echo "== verdicts =="; \
	echo "wires = 1 (exit $$s1): $$(tail -n 1 build/signoff-w1.log)"; \
	echo "wires = 2 (exit $$s2): $$(tail -n 1 build/signoff-w2.log)"; \
	test $$s1 -eq 0 && test $$s2 -eq 0

# The logic's bench runs inside both sign-off runs (bench `logic`); `make rtl-test` runs it alone.
test: tools-test signoff

# Redraws docs/plots/ from the last `make test` (signoff run) folders; needs matplotlib. The routed
# logic's picture comes from the flow bench's folder (docs/plots/plot_flow.py).
RUNS := build/signoff/lomvar-w1/spec
RUNS2 := build/signoff/lomvar-w2/spec
plots:
	$(PYTHON) docs/plots/plot.py --dco-dir $(RUNS)/dco/tt --loop-dir $(RUNS)/loop/tt --phase-noise $(RUNS)/model/tt \
	  --relock $(RUNS)/model/tt --compare-dir $(RUNS)/compare/tt --label "signoff run signoff/lomvar.toml (make test)"
	for c in ss ff; do $(PYTHON) docs/plots/plot.py --dco-dir $(RUNS)/dco/$$c --corner $$c \
	  --label "signoff run signoff/lomvar.toml (make test), bench dco at $$c" || exit 1; done
	$(PYTHON) docs/plots/plot.py --dco-wires $(RUNS)/dco/tt $(RUNS2)/dco/tt \
	  --label "make test: bench dco at tt, wires = 1 and 2"
	$(PYTHON) docs/plots/plot.py --monitor $(foreach w,1 2,$(foreach c,tt ss ff,build/signoff/lomvar-w$(w)/spec/model/$(c)/model_out)) \
	  --label "make test: the model bench's task monchar at each corner, wires = 1 and 2"

clean:
	rm -rf build

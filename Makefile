# Lomvar: per-tile clock IP, a TDC-based all-digital PLL on ASAP7.
#
#   make lock     the whole transistor loop locking at 5.0 GHz at the typical corner (bench `loop`):
#                 prints lock time, power and the edge tool's jitter figures
#   make test     what CI runs: the C++ tools and their tests, the logic's unit checks, the cosim
#                 library, then `signoff run` over every bench and corner, and the pending list
#
# Other targets: tools, model, tools-test, rtl, rtl-test, dco (CORNER=tt|ss|ff), signoff, plots, clean.

SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
JOBS    ?= 8
CONFIG  := signoff/lomvar.toml

.PHONY: all tools model tools-test rtl rtl-test lock dco signoff test plots clean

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

signoff: tools model rtl
	signoff run $(CONFIG) -j $(JOBS); status=$$?; \
	echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending; exit $$status

test: tools-test rtl-test signoff

# Redraws docs/plots/ from the last `make test` (signoff run) folders; needs matplotlib.
RUNS := build/signoff/lomvar-w1/spec
plots:
	$(PYTHON) docs/plots/plot.py --dco-dir $(RUNS)/dco/tt --loop-dir $(RUNS)/loop/tt --phase-noise $(RUNS)/model/tt \
	  --relock $(RUNS)/model/tt --compare-dir $(RUNS)/compare/tt --label "signoff run signoff/lomvar.toml (make test)"

clean:
	rm -rf build

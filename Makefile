# SELDRO build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIG := signoff/seldro.toml
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all rtl logic synth-check test calibrate bench signoff clean layout layout-check montecarlo

all: rtl layout

include rtl/rtl.mk
include flow/flow.mk
include doc/doc.mk

CORE_SOURCES := circuits/seldro_core.sp circuits/nsd_ring.sp circuits/phase_buffer.sp circuits/tspc_div4.sp \
	circuits/duty_loop.sp

# drawn core
layout: build/gds/seldro_core.gds

build/gds/seldro_core.gds: layout/seldro_core.py $(CORE_SOURCES)
	$(KLAYOUT_PYTHON) layout/seldro_core.py

# layout picture for the documents
doc/seldro_core_layout.png: build/gds/seldro_core.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# extraction, the LVS match and the ring node capacitance spread
layout-check: build/gds/seldro_core.gds
	$(SIGNOFF) extract signoff/seldro_core.toml seldro_core
	$(KLAYOUT_PYTHON) layout/seldro_core.py --capacitance

# whole circuit at one corner, calibrating with the logic in d_cosim
calibrate: rtl layout
	$(SIGNOFF) sim $(CONFIG) calibrate --corner $(CORNER)

# any one bench while designing (make bench BENCH=edges CORNER=slow)
bench: rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# calibration Monte Carlo on the model, mismatch samples at every corner
# Too long for CI; its results are recorded in doc/design_notes.rst.
MC_SAMPLES ?= 20
montecarlo: rtl layout
	@for corner in tt slow fast slow_cold; do \
	  echo "montecarlo: $$corner, $(MC_SAMPLES) samples"; \
	  $(SIGNOFF) sim $(CONFIG) montecarlo --corner $$corner --samples $(MC_SAMPLES) \
	    --out build/montecarlo/$$corner > build/montecarlo_$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) -m seldro.montecarlo --summary build/montecarlo

# measurement tests and the logic testbench
test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

# every check of every configuration
signoff: rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

# SELDRO build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/seldro.toml
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all rtl logic synth-check test calibrate bench signoff clean

all: rtl

include rtl/rtl.mk

# whole circuit at one corner, calibrating with the logic in d_cosim
calibrate: rtl
	$(SIGNOFF) sim $(CONFIG) calibrate --corner $(CORNER)

# any one bench while designing (make bench BENCH=edges CORNER=slow)
bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# measurement tests and the logic testbench
test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

# every check of every configuration
signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

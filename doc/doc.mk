# Datasheet plots and tables

RUN ?= build/signoff

.PHONY: datasheet-plots

# plots into doc/, tables on stdout (POWER: out folder of a power_breakdown run)
datasheet-plots: ; $(PYTHON) doc/plots.py $(RUN) $(if $(POWER),--power $(POWER))

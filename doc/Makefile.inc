# Datasheet plots
# RUNS is the folder of a whole sign-off run, and PLOTS_DIR where the PNG files go.

RUNS ?= build/signoff/lowtide
PLOTS_DIR ?= doc

.PHONY: plots

plots:
	python3 -m pip install --quiet matplotlib
	python3 doc/plots.py $(RUNS) $(PLOTS_DIR)

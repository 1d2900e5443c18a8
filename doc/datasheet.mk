# ==============================================================================
# datasheet.mk    datasheet sweeps and plots, outside CI
# ==============================================================================

DATASHEET      := doc/datasheet.toml
DATASHEET_RUNS ?= build/datasheet
RESULTS        := doc/results
VENV           := build/venv

RANGE_RUN    := signoff sim $(DATASHEET) electrode_range --corner tt,slow,fast --samples 0 -j 3
TRANSFER_RUN := signoff sim $(DATASHEET) transfer --corner tt --samples 0
DIP_RUN      := signoff sim $(DATASHEET) supply_dip --corner tt --samples 0

.PHONY: electrode-range transfer-sweep supply-dip plots

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

# Each target writes its table under doc/results, whose first line names the
# run. A sweep with failed or stopped runs still writes its table.
electrode-range: all
	@mkdir -p $(RESULTS)
	$(RANGE_RUN) --out $(DATASHEET_RUNS)/electrode-range
	$(TCLSH) scripts/electrode_range.tcl table $(DATASHEET_RUNS)/electrode-range \
	    "make electrode-range ($(RANGE_RUN))" $(RESULTS)/electrode_range.txt
	$(TCLSH) scripts/electrode_range.tcl gain $(DATASHEET_RUNS)/electrode-range \
	    "make electrode-range ($(RANGE_RUN))" $(RESULTS)/loop_gain_tt.txt

transfer-sweep: all
	@mkdir -p $(RESULTS)
	$(TRANSFER_RUN) --out $(DATASHEET_RUNS)/transfer-sweep
	$(TCLSH) scripts/transfer_bench.tcl table $(DATASHEET_RUNS)/transfer-sweep \
	    "make transfer-sweep ($(TRANSFER_RUN))" $(RESULTS)/transfer.txt

supply-dip: all
	@mkdir -p $(RESULTS)
	$(DIP_RUN) --out $(DATASHEET_RUNS)/supply-dip
	$(TCLSH) scripts/dip_bench.tcl table $(DATASHEET_RUNS)/supply-dip \
	    "make supply-dip ($(DIP_RUN))" $(RESULTS)/supply_dip.txt

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy
	touch $@

# The plots read the committed tables, and the code spectrum the model
# codes that model-codes makes from the committed parameters.
plots: $(VENV)/installed model-codes
	$(VENV)/bin/python doc/plots/plot.py $(RESULTS) doc build/model-codes

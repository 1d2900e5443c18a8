# ==============================================================================
# model.mk    model parameters, sweeps and codes for the datasheet
# ==============================================================================

MODEL_RUN  := signoff sim signoff/linredox.toml model --corner tt --samples 0
MODEL_OUT  := build/model-parameters
MODEL_PARS := doc/results/parameters_tt.txt

.PHONY: model-parameters model-sweeps model-codes

# The parameters of the model bench's run at tt are kept, with the run and
# commit that made them beside them, so that the sweeps can be redone alone.
model-parameters: all
	@mkdir -p doc/results
	$(MODEL_RUN) --out $(MODEL_OUT)
	cp $(MODEL_OUT)/spec/model/tt/blocks_1.2V_27C/parameters.txt $(MODEL_PARS)
	echo "$(MODEL_RUN) on commit $$(git rev-parse --short HEAD), extracted conveyor" > $(MODEL_PARS:.txt=.run)
	grep -v '^  [A-Z]' $(MODEL_OUT)/spec/model/tt/command.log >> $(MODEL_PARS:.txt=.run)

model-sweeps: $(MODEL_PARS)
	$(TCLSH) scripts/model_sweep.tcl transfer $(MODEL_PARS) 1.2 -55 55 doc/results/transfer_model.txt
	$(TCLSH) scripts/model_sweep.tcl dither $(MODEL_PARS) 1.2 doc/results/dither_model.txt

model-codes: $(MODEL_PARS)
	$(TCLSH) scripts/model_sweep.tcl codes $(MODEL_PARS) 1.2 build/model-codes

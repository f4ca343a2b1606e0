# long in-band spectra on the real-number model; PARAMS names a params file of a tt run
# (the model bench writes it as model_params.txt in its run folder)
MODEL_DIR := build/model

model-multitone model-twotone:
	@test -n "$(PARAMS)" || { echo "$@ needs PARAMS=path of a params file"; exit 1; }
	mkdir -p $(MODEL_DIR)/$(@:model-%=%)
	PYTHONPATH=python python3 -m dacsmoothingfilter.model_spectra $(@:model-%=%) $(PARAMS) $(MODEL_DIR)/$(@:model-%=%) > $(MODEL_DIR)/$(@:model-%=%)/figures.txt
	cat $(MODEL_DIR)/$(@:model-%=%)/figures.txt

.PHONY: model-multitone model-twotone

# parameter sets of the model, one model bench run at each corner, outside CI
MODEL_CORNERS := typical slow_cold fast_hot
MODEL_OUT := build/model

.PHONY: model_corners

model_corners: generated layout
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_OUT)/$$corner || exit 1; \
	    cp $(MODEL_OUT)/$$corner/spec/model/$$corner/$$corner.sv model/corners/$$corner.sv || exit 1; \
	done

# parameter sets of the model, one model bench run at each corner, outside CI
MODEL_CORNERS := typical slow_cold fast_hot
MODEL_OUT := build/model

.PHONY: model_corners

# Each run's package is copied even where the bench fails, since a model with new
# parameters fails its check of the committed package until the new packages are in.
# Run the target again after such a failure, so every committed package is that of a
# passing run.
model_corners: generated layout
	@failed=0; \
	for corner in $(MODEL_CORNERS); do \
	    package=$(MODEL_OUT)/$$corner/spec/model/$$corner/$$corner.sv; \
	    rm -f $$package; \
	    signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_OUT)/$$corner || failed=1; \
	    cp $$package model/corners/$$corner.sv || exit 1; \
	done; \
	if [ $$failed -ne 0 ]; then echo "model_corners: a bench run failed, run it again"; exit 1; fi

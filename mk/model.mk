# Real-number model: parameter files fitted at each corner, and the records
# made from them (outside CI)

MODEL_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_PARAMS  := $(foreach corner,$(MODEL_CORNERS),doc/records/params/$(corner).txt)

.PHONY: model model-params model-records

# the model bench at typical, while designing
model: all
	signoff sim signoff/reclatch.toml model --corner tt --samples 0

# One model bench run a corner, one after the other, because each runs three
# ngspice processes side by side. The fitted files are copied into doc/records.
model-params: all
	mkdir -p build/model doc/records/params
	for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/reclatch.toml model --corner $$corner --samples 0 --out build/model/$$corner \
	        > build/model/$$corner.log 2>&1 || { cat build/model/$$corner.log; exit 1; }; \
	    cat build/model/$$corner.log; \
	    cp build/model/$$corner/spec/model/$$corner/model_params.txt doc/records/params/$$corner.txt || exit 1; \
	done

# Pout and PAE against supply, turn-on voltage against code, and the wake with
# the search, from the committed parameter files
model-records: $(MODEL_PARAMS)
	python3 doc/records/model_records.py --out doc/records $(MODEL_PARAMS)

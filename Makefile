# Reclatch build and test

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all test pytest signoff tx sweep start quiet pd match crossings datasheet clean

all: cosim layout

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

# pytest, the logic self-check, then every sign-off configuration
test: all pytest logic-selfcheck signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF FAIL\|^SIGNOFF ERROR' && status=1; \
	done; exit $$status

# one bench at the typical corner, while designing
tx sweep start quiet pd match: all
	signoff sim signoff/reclatch.toml $@ --corner tt --samples 0

# each block's shortest bench at the crossings the corners leave out, outside CI
crossings: all
	signoff sim benches/crossings/crossings.toml match core start sweep quiet pd --samples 0 \
	    | tee build/crossings.log

clean: clean-cosim
	rm -rf build

# datasheet tables from the last sign-off run, for example
# make datasheet RUN="the clean-clone CI run of commit abc1234"
datasheet:
	python3 -m reclatch.datasheet --run "$(RUN)" \
	    --models-table build/signoff/reclatch/spec/table.md \
	    --core-table build/signoff/pa_core/spec/table.md

# Real-number model

MODEL_SOURCES := model/lowtide.sv rtl/lt_cal.sv
MODEL_DIR := build/model
MODEL_RECORDS := linearity tempco offsets
MODEL_PARAMS ?=
MODEL_SAMPLES ?= 1000
MODEL_SEED ?= 1
MODEL_MEAN_UV ?= 0
MODEL_SIGMA_UV ?= 1333

.PHONY: model-lint model-records $(MODEL_RECORDS:%=model-%)

model-lint:
	verilator --lint-only -Wall --timing --top-module lowtide $(MODEL_SOURCES)

model-records: $(MODEL_RECORDS:%=model-%)

# Run one record in Icarus
# The closing line counts the misses, so a run that crashes or stops early
# without it fails, and so does a record with a miss. Its results stay in
# build/model either way.
$(MODEL_RECORDS:%=model-%): model-%: model/records_tb.sv $(MODEL_SOURCES) $(MODEL_PARAMS)
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -Wall -Wno-timescale $(if $(MODEL_PARAMS),-DMODEL_PARAMS='"$(abspath $(MODEL_PARAMS))"') \
	  -o $(MODEL_DIR)/$*.vvp model/records_tb.sv $(MODEL_SOURCES)
	vvp -n $(MODEL_DIR)/$*.vvp +record=$* +out=$(MODEL_DIR)/$*.txt +samples=$(MODEL_SAMPLES) +seed=$(MODEL_SEED) \
	  +mean_uv=$(MODEL_MEAN_UV) +sigma_uv=$(MODEL_SIGMA_UV) 2>&1 | tee $(MODEL_DIR)/$*.log
	@misses=$$(tail -n 1 $(MODEL_DIR)/$*.log | sed -n 's/^record $*: [0-9]* points, \([0-9]*\) misses$$/\1/p'); \
	if [ -z "$$misses" ]; then echo "model-$*: the record ended without its summary"; exit 1; fi; \
	echo "model-$*: $$misses misses, results in $(MODEL_DIR)/$*.txt"; \
	test "$$misses" -eq 0

# Calibration logic

LT_CAL_SOURCES := rtl/lt_cal_cosim.sv rtl/lt_cal.sv
LT_CAL_WORK := build/cosim/lt_cal.work
LT_CAL_TEST_DIR := build/tests/rtl
LT_CAL_TESTS := lt_cal_tb lt_cal_reset_tb lowtide_tb

.PHONY: cosim test-rtl

cosim: build/cosim/lt_cal.so

# Build the d_cosim library
# vlnggen names its library after the first source that ends in .v, and with
# only .sv sources it writes a bare ".so". It also exits 0 when Verilator or
# the compiler fails, so the rule takes the one library that the work folder
# holds and fails if there is none.
build/cosim/lt_cal.so: $(LT_CAL_SOURCES)
	rm -rf $@ $(LT_CAL_WORK)
	mkdir -p $(LT_CAL_WORK)
	cd $(LT_CAL_WORK) && ngspice vlnggen -- -j 2 --top-module lt_cal_cosim $(abspath $(LT_CAL_SOURCES))
	set -- $$(find $(LT_CAL_WORK) -maxdepth 1 -name '*.so'); \
	  test $$# -eq 1 || { echo "vlnggen left no library in $(LT_CAL_WORK)"; exit 1; }; \
	  mv "$$1" $@

# Compile the testbenches
$(LT_CAL_TEST_DIR)/%.vvp: tests/rtl/%.sv rtl/lt_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

$(LT_CAL_TEST_DIR)/lowtide_tb.vvp: tests/rtl/lowtide_tb.sv model/lowtide.sv rtl/lt_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# Run the synthesis check and the testbenches
# A testbench counts only through its closing line, so one that crashes or
# stops early without it counts as a failure.
test-rtl: $(LT_CAL_TESTS:%=$(LT_CAL_TEST_DIR)/%.vvp)
	@passed=0; failed=0; \
	echo "== lt_cal synthesis check"; \
	if yosys -q -l $(LT_CAL_TEST_DIR)/lt_cal_synth.log -s tests/rtl/lt_cal_synth.ys; then \
	  echo "  pass  one clock gate latch, 18 flops"; passed=1; \
	else \
	  echo "  FAIL  see $(LT_CAL_TEST_DIR)/lt_cal_synth.log"; failed=1; \
	fi; \
	for test in $(LT_CAL_TESTS); do \
	  echo "== $$test"; \
	  vvp -n $(LT_CAL_TEST_DIR)/$$test.vvp | tee $(LT_CAL_TEST_DIR)/$$test.log; \
	  summary=$$(tail -n 1 $(LT_CAL_TEST_DIR)/$$test.log | sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$$/\1 \2/p'); \
	  if [ -n "$$summary" ]; then \
	    set -- $$summary; passed=$$((passed + $$1)); failed=$$((failed + $$2)); \
	  else \
	    echo "  FAIL  $$test ended without its summary"; failed=$$((failed + 1)); \
	  fi; \
	done; \
	echo "rtl: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

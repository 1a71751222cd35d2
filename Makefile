# Lowtide build, tests and benches

CONFIG := signoff/lowtide.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
BENCHES := powerup startup repower latch loop line psrr trim tempco logic

.PHONY: all build test check signoff main sim $(BENCHES) clean

all: build

build: cosim

include rtl/Makefile.inc

# Own tests, then the sign-off of every configuration
test: build
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory signoff

check: build
	tests/run

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Whole circuit powering up at typical
main: build
	signoff sim $(CONFIG) powerup --corner typical

# One bench at one corner, e.g. make startup CORNER=slow_cold
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build

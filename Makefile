# Lowtide build, tests and benches

CONFIG := signoff/lowtide.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
BENCHES := powerup startup repower discharge latch loop line psrr trim trimstep tempco floor sag reach logic model

.PHONY: all build layout pictures test check signoff main sim $(BENCHES) clean

all: build

build: cosim layout

# Draw the blocks in Magic
# Each script in layout/ draws one block and writes its GDS into build/layout.
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/lt_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null || { tail -n 20 $*.log; exit 1; }
	test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -n 20 $(@D)/$*.log; exit 1; }

include rtl/Makefile.inc
include flow/Makefile.inc
include model/Makefile.inc
include doc/Makefile.inc

# Draw the committed pictures of the blocks
pictures: $(patsubst build/layout/%.gds,doc/%.png,$(LAYOUTS))

doc/%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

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

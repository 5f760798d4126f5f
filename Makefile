SIGNOFF ?= signoff
CONFIG := signoff/turtle_tick.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: typ corners mc ota loop loop-codes bias line tempco trim test unit

typ:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

corners:
	for corner in tt ss_cold ff_hot; do \
	  for bench in osc line tempco loop ota bias trim; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mc:
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 30

# loop margin at the ends of the trim, outside CI
loop-codes:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at code=0,15

ota loop bias line tempco trim:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	$(SIGNOFF) run $(CONFIG)

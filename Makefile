SIGNOFF ?= signoff
CONFIG := signoff/turtle_tick.toml
CORNER ?= tt
PYTHON ?= python3

CROSSINGS := ss_162_0,ss_162_70,ss_198_0,ss_198_70,ff_162_0,ff_162_70,ff_198_0,ff_198_70,sf_162_0,sf_162_70,sf_198_0,sf_198_70,fs_162_0,fs_162_70,fs_198_0,fs_198_70,ff_rchigh_198_70,ss_rclow_162_0
JOBS ?= 6

.PHONY: typ corners mc ota loop loop-codes bias line tempco trim test unit simtime

typ:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

# every block's shortest bench and the short whole-circuit run at the crossings, outside CI;
# the table goes to docs/corners.md
corners:
	mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml short bias ota vcotune novstart mc --samples 0 \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings > build/crossings.log; \
	  status=$$?; cat build/crossings.log; exit $$status
	$(PYTHON) benches/corners.py build/crossings build/crossings.log \
	  "Run X: make corners of $$(date -u +%Y-%m-%d)" > build/corners.md
	mv build/corners.md docs/corners.md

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

# simulated, CPU and wall time of each run of the last sign-off run
simtime:
	$(PYTHON) benches/simtime.py build/signoff/turtle_tick

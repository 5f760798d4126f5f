SIGNOFF ?= signoff
CONFIG := signoff/turtle_tick.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

CROSSINGS := ss_162_0,ss_162_70,ss_198_0,ss_198_70,ff_162_0,ff_162_70,ff_198_0,ff_198_70,sf_162_0,sf_162_70,sf_198_0,sf_198_70,fs_162_0,fs_162_70,fs_198_0,fs_198_70,ff_rchigh_198_70,ss_rclow_162_0
JOBS ?= 6

.PHONY: typ corners mc ota loop loop-codes bias line tempco trim model noise datasheet test unit logic flow cells simtime layout lvs pex check-heads layout-png

# the drawn core: GDS from layout/core.py, DRC and LVS (KLayout and Magic, through signoff),
# and the extracted netlist that every bench then simulates in place of core's schematic
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py blocks/core.sp blocks/rcnet.sp blocks/rstring.sp blocks/ota.sp
	mkdir -p build/layout
	$(PYTHON_EXE) layout/core.py $@

lvs: layout
	$(SIGNOFF) run signoff/core.toml --only drc,lvs

# Magic's netlist (build/extracted/core.spice), then couplings under 1 fF lumped to ground
# (layout/reduce_pex.py), the netlist that the benches simulate
pex: build/layout/core_lumped.spice

build/layout/core_lumped.spice: build/layout/core.gds layout/reduce_pex.py
	$(SIGNOFF) extract signoff/core.toml core -D lumped=
	$(PYTHON) layout/reduce_pex.py build/extracted/core.spice $@

# the layout's picture in the docs
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/core.gds docs/core_layout.png 900

# every resistor head holds a contact: Magic's extraction does not look (layout/res_heads.drc)
check-heads: layout
	klayout -b -r layout/res_heads.drc -rd input=build/layout/core.gds

# tick_ctrl's gate-level netlist of kit cells (flow/cells.sh) in build/cells, which the benches
# that carry the logic replay in Icarus (benches/logicreplay.py)
cells: build/cells/tick_ctrl.v

build/cells/tick_ctrl.v: rtl/tick_ctrl.sv flow/cells.sh flow/verilog_to_spice.py
	bash flow/cells.sh build/cells/tick_ctrl.sp build/cells

typ: pex cells
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

# every block's shortest bench and the short whole-circuit run at the crossings, outside CI;
# the table goes to docs/corners.md
corners: pex
	mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml short bias ota vcotune novstart mc trim --samples 0 \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings > build/crossings.log; \
	  status=$$?; cat build/crossings.log; exit $$status
	$(PYTHON) benches/corners.py build/crossings build/crossings.log \
	  "Run X: make corners of $$(date -u +%Y-%m-%d)" > build/corners.md
	mv build/corners.md docs/corners.md

mc: pex
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 30

# loop margin at the ends of the trim, outside CI
loop-codes: pex
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at code=0,15

ota loop bias line tempco trim: pex
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# line and tempco on the whole circuit (vco, nov and the ring's supply kick included), outside
# CI: a cross-check of the core-level line and tempco benches
linetop tempcotop: pex
	$(SIGNOFF) sim benches/crossings.toml $@ --corner $(CORNER)

# the model fitted from block runs and compared with the whole circuit, at each corner
model: pex cells
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3

# the clock's noise, an estimate from .noise at tt (benches/noise.sp), outside CI
noise:
	$(SIGNOFF) sim benches/noise.toml noise --corner tt

# the datasheet's plots (docs/plots) and its table (build/datasheet_table.md) from the last
# sign-off run, build/signoff/turtle_tick; RUN names that run on every plot
RUN ?= the last sign-off run
datasheet:
	mkdir -p docs/plots
	$(PYTHON) benches/datasheet.py build/signoff/turtle_tick "$(RUN)" docs/plots > build/datasheet_table.md

unit:
	$(PYTHON) -m pytest -q tests

# tick_ctrl in Icarus: the self-checking bench around the model and the reset test
logic:
	bash benches/logic.sh

# tick_ctrl through the stock OpenROAD flow into build/flow, timed at the slow and fast corners
flow:
	bash flow/run.sh

# the sign-off runs side by side: the whole IP's on all cores but one, and on the last one the
# core's (DRC, LVS and extraction are mostly single tools) and then the FET corners' rows
# (signoff/fetcorners.toml), so that no run shares a core with another;
# each log is printed whole, and any one's failure fails the target
MAIN_CORES := $(shell n=$$(nproc); [ $$n -gt 2 ] && echo $$((n - 1)) || echo 2)
test: cells unit check-heads pex
	mkdir -p build
	( $(SIGNOFF) run signoff/core.toml -j 1 > build/signoff_core.log 2>&1; s1=$$?; \
	  $(SIGNOFF) run signoff/fetcorners.toml -j 1 > build/signoff_fetcorners.log 2>&1; s2=$$?; \
	  test $$s1 -eq 0 && test $$s2 -eq 0 ) & side=$$!; \
	  $(SIGNOFF) run $(CONFIG) -j $(MAIN_CORES); status=$$?; \
	  wait $$side; side_status=$$?; \
	  echo "--- signoff run signoff/core.toml"; cat build/signoff_core.log; \
	  echo "--- signoff run signoff/fetcorners.toml"; cat build/signoff_fetcorners.log; \
	  test $$status -eq 0 && test $$side_status -eq 0

# simulated, CPU and wall time of each run of the last sign-off runs
simtime:
	@for run in turtle_tick fetcorners core; do echo "### $$run"; \
	  $(PYTHON) benches/simtime.py build/signoff/$$run || exit 1; done

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt_1v80_25
CORNERS := tt_1v80_25 ss_1v62_m40 ff_1v98_m40 sf_1v62_125 fs_1v98_m40
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
GENERATED := netlist/rs_array.spice netlist/rs_array_light.spice netlist/rs_columns.spice netlist/rusense.spice
READ_RUNS := read_rows0 read_rows4 read_rows8 read_rows12
READ_DECKS := build/read.sp $(addprefix build/,$(addsuffix .sp,$(READ_RUNS))) build/margin_0to7.sp \
  build/energy.sp build/offset_slice.sp

.PHONY: all setup netlist size read mc energy crossings plots test check clean check-corner strobe-seeds slice lvs pex slice-png march march-reset flow model compare margin bitcell bitcell-png

all: netlist

# CELL NETLISTS
netlist: $(CELL_NETLISTS) $(GENERATED) $(READ_DECKS)

# xschem comments out the top-level .subckt line, its continuation and .ends,
# so they are restored here.
build/%.spice: cells/%.sch | $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/$*.raw.spice > $@
	rm -f build/$*.raw.spice
	grep -q '^\.subckt $* ' $@

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

netlist/rs_array.spice: netlist/gen_array.py
	$(PYTHON) $< > $@

netlist/rs_array_light.spice: netlist/gen_array.py
	$(PYTHON) $< --light > $@

netlist/rs_columns.spice: netlist/gen_columns.py
	$(PYTHON) $< > $@

netlist/rusense.spice: netlist/gen_top.py
	$(PYTHON) $< > $@

# The read decks are typed out into build/ from the pattern.
build/read.sp: rusense/readdeck.py | $(XSCHEM_HOME)/.xschem
	$(PYTHON) -m rusense.readdeck short > $@

build/read_rows%.sp: rusense/readdeck.py | $(XSCHEM_HOME)/.xschem
	$(PYTHON) -m rusense.readdeck rows --first $* > $@

# A margin deck is named by its codes: build/margin_1to3.sp reads at 3, 2 and 1.
comma := ,
build/margin_%.sp: rusense/readdeck.py | $(XSCHEM_HOME)/.xschem
	$(PYTHON) -m rusense.readdeck margin --codes '$(subst _,$(comma),$(subst to,..,$*))' > $@

# The drawn slice alone: the offset bench without the schematic columns 4 to 15
# that load se in the read path.
build/offset_slice.sp: benches/offset.sp | $(XSCHEM_HOME)/.xschem
	sed -e '1s/.*/rusense offset: input offset of sense amplifier column 1 of the drawn slice alone, by bisection over repeated reads/' \
	  -e '/^\* COLUMNS 4 TO 15 ON SE/,/^cq15 /d' $< > $@
	grep -q '^xslice ' $@
	! grep -q 'rs_sense_amp\|rs_out_latch' $@

build/energy.sp: rusense/energydeck.py rusense/readdeck.py $(wildcard netlist/*.spice) | $(XSCHEM_HOME)/.xschem
	$(PYTHON) -m rusense.energydeck > $@

# SIZING
size: netlist
	$(PYTHON) -m rusense.size

# LONG RUNS
check-corner:
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || \
	  { echo "unknown corner '$(CORNER)'; known corners: $(CORNERS)" >&2; exit 2; }

# The four runs go side by side, one ngspice each, and the summary follows
# even when a run fails.
read: check-corner netlist slice bitcell
	status=0; \
	/usr/bin/time -v signoff sim -j $(JOBS) --out build/read/$(CORNER) signoff/rusense.toml $(READ_RUNS) \
	  --corner $(CORNER) || status=1; \
	$(PYTHON) -m rusense.readruns build/read/$(CORNER) $(CORNER) $(READ_RUNS) || status=1; \
	exit $$status

# MARGIN
# Rows 0 and 15 read at every code of CODE, highest first, one run per corner
# and sample. Mismatch only when SAMPLES is on the command line, because mc
# keeps its own default of 30.
CODE ?= 0..7
SEED ?=
MARGIN_TAG := $(subst ..,to,$(subst $(comma),_,$(CODE)))
MARGIN_SAMPLES := $(if $(filter command line,$(origin SAMPLES)),$(SAMPLES),0)
MARGIN_DRAWS := $(if $(filter-out 0,$(MARGIN_SAMPLES)),--samples $(MARGIN_SAMPLES))$(if $(SEED), --seed $(SEED))
MARGIN_OUT := build/margin/$(CORNER)_$(MARGIN_TAG)$(if $(filter-out 0,$(MARGIN_SAMPLES)),_samples$(MARGIN_SAMPLES))$(if $(SEED),_seed$(SEED))
margin: check-corner netlist slice bitcell build/margin_$(MARGIN_TAG).sp
	status=0; \
	/usr/bin/time -v signoff sim -j $(JOBS) -D margin_codes=$(MARGIN_TAG) --out $(MARGIN_OUT) signoff/rusense.toml margin \
	  --corner $(CORNER) $(MARGIN_DRAWS) || status=1; \
	$(if $(MARGIN_DRAWS),signoff sim -j $(JOBS) --out $(MARGIN_OUT)/offset signoff/rusense.toml offset \
	  --corner $(CORNER) $(MARGIN_DRAWS) || status=1;) \
	$(PYTHON) -m rusense.margin $(MARGIN_OUT) --codes '$(CODE)' $(if $(MARGIN_DRAWS),--offsets $(MARGIN_OUT)/offset) \
	  || status=1; \
	exit $$status

# STROBE OVER MISMATCH
# The strobe bench at CORNER over fixed mismatch draws, outside CI, and one
# row a draw. signoff seeds draw k with SEED*10000 + k, and takes 2 draws at
# least, so SAMPLES=8 SEED=0 runs seeds 1 to 8 beside the run without mismatch.
STROBE_SAMPLES := $(if $(filter command line,$(origin SAMPLES)),$(SAMPLES),8)
STROBE_SEED := $(if $(SEED),$(SEED),0)
STROBE_OUT := build/strobe_seeds/$(CORNER)_seed$(STROBE_SEED)
strobe-seeds: check-corner netlist slice bitcell
	status=0; \
	/usr/bin/time -v signoff sim -j $(JOBS) --out $(STROBE_OUT) signoff/rusense.toml strobe \
	  --corner $(CORNER) --samples $(STROBE_SAMPLES) --seed $(STROBE_SEED) || status=1; \
	$(PYTHON) -m rusense.strobeseeds $(STROBE_OUT) $(CORNER) || status=1; \
	exit $$status

SAMPLES ?= 30
mc: netlist slice
	/usr/bin/time -v signoff sim -j $(JOBS) signoff/rusense.toml offset --corner tt_1v80_25 --samples $(SAMPLES)
	$(PYTHON) -m rusense.offsets build/signoff/rusense.sim.offset

energy: check-corner netlist bitcell
	/usr/bin/time -v signoff sim signoff/rusense.toml energy --corner $(CORNER)

# CROSSINGS
# Outside CI. Each block's shortest bench at the three corners that the supply
# and temperature ranges also allow, reached from a CI corner through --at.
# The three run side by side, each in its own folder.
CROSSING_BENCHES ?= noise offset powerup strobe timing read
CROSSING_JOBS ?= 2
crossings: netlist slice bitcell
	mkdir -p build/crossings
	run() { name=$$1; shift; signoff sim signoff/rusense.toml $(CROSSING_BENCHES) --samples 0 \
	  -j $(CROSSING_JOBS) --out build/crossings/$$name "$$@" > build/crossings/$$name.log 2>&1; }; \
	run ss_1v62_125 --corner ss_1v62_m40 --at temp=125 & first=$$!; \
	run ff_1v98_125 --corner ff_1v98_m40 --at temp=125 & second=$$!; \
	run ff_1v62_125 --corner ff_1v98_m40 --at vdd=1.62 --at temp=125 & third=$$!; \
	status=0; for job in $$first $$second $$third; do wait $$job || status=1; done; \
	for crossing in ss_1v62_125 ff_1v98_125 ff_1v62_125; do \
	  echo "== $$crossing"; grep -E '^row |^[a-z_]+ [a-z0-9_]+ .*[:=]' build/crossings/$$crossing.log; done; \
	exit $$status

# MODEL
# make model compiles the real-number model with its read testbench. make
# compare runs the model bench at CORNER as CI does: block runs for the
# parameters, one transistor read of row 9 with the drawn slice and the light
# array, and the model.
model: build/model/tb_read.vvp

build/model/tb_read.vvp: model/rs_model.sv model/tb_read.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

compare: check-corner netlist slice bitcell
	/usr/bin/time -v signoff sim signoff/rusense.toml model --corner $(CORNER) --out build/model_$(CORNER)

# DATASHEET PLOTS
# The strobe and offset plots come from the last make check, the energy plot
# from the last make energy, and the layout picture from make slice.
plots:
	$(PYTHON) -m rusense.plots strobe build/signoff/rusense doc/strobe_codes.png
	$(PYTHON) -m rusense.plots offset build/signoff/rusense doc/offset_histogram.png
	$(PYTHON) -m rusense.plots energy build/signoff/rusense.sim.energy/spec/energy/tt_1v80_25/run.log doc/energy_blocks.png

# SLICE LAYOUT
# make slice lvs checks the drawn slice, make slice pex extracts it.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
slice: build/layout/rs_slice.gds

build/layout/rs_slice.gds: layout/rs_slice.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $@ < /dev/null > build/layout/magic.log 2>&1
	test -s $@

lvs: slice netlist
	/usr/bin/time -v signoff run signoff/slice.toml --only drc,lvs

pex: slice netlist
	/usr/bin/time -v signoff extract signoff/slice.toml rs_slice

slice-png: slice
	$(PYTHON_EXE) layout/render.py build/layout/rs_slice.gds doc/rs_slice.png

# BIT CELL LAYOUT
# One run of the script writes both cells.
BITCELL_GDS := build/layout/rs_bitcell.gds build/layout/rs_replica_cell.gds
bitcell: $(BITCELL_GDS) build/rs_bitcell.spice build/rs_replica_cell.spice

$(BITCELL_GDS) &: layout/rs_bitcell.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< build/layout < /dev/null > build/layout/bitcell.log 2>&1
	test -s build/layout/rs_bitcell.gds && test -s build/layout/rs_replica_cell.gds

bitcell-png: bitcell
	$(PYTHON_EXE) layout/render.py build/layout/rs_bitcell.gds doc/rs_bitcell.png --tile 2x2 --width 600

# TEST-MODE SEQUENCER
# The March C- bench runs around the model with the offset of the CI offset
# run at tt_1v80_25 and the model's typical noise, and holds the macro to a
# 5 ns cycle.
MARCH_SOURCES := rtl/rs_march.sv model/rs_model.sv
MARCH_ARGS := +cycle_ps=5000 +offset_mean_mv=1.44 +offset_sigma_mv=5.09 +noise_mv=0.94

build/march/%.vvp: tb/%.sv $(MARCH_SOURCES)
	mkdir -p build/march
	iverilog -g2012 -Wall -o $@ -s $* $^

march: build/march/tb_march.vvp
	vvp -n $< $(MARCH_ARGS) > build/march/march.log; status=$$?; cat build/march/march.log; \
	  test $$status -eq 0 && grep -q '^failures = [0-9]' build/march/march.log

march-reset: build/march/tb_march_reset.vvp
	vvp -n $< > build/march/march_reset.log; status=$$?; cat build/march/march_reset.log; \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]' build/march/march_reset.log

# The chip machine image keeps OpenROAD-flow-scripts here when FLOW_HOME is unset.
FLOW_HOME ?= /opt/orfs/flow
flow:
	FLOW_HOME=$(FLOW_HOME) /usr/bin/time -v flow/run.sh

# SET-UP
APT_PACKAGES := time
PIP_PACKAGES := numpy scipy pytest matplotlib
setup:
	apt-get update -qq && apt-get install -y -qq $(APT_PACKAGES)
	$(PYTHON) -m pip install --no-cache-dir -q $(PIP_PACKAGES)
	for tool in ngspice xschem magic iverilog vvp openroad yosys signoff; do command -v $$tool >/dev/null || \
	  { echo "$$tool is not installed; it comes with the chip machine image" >&2; exit 1; }; done
	test -d $(FLOW_HOME)/platforms/sky130hd || { echo "no OpenROAD-flow-scripts at $(FLOW_HOME)" >&2; exit 1; }

# TESTS
# ngspice with the kit's models is bound by memory traffic, so runs slow each
# other down: the read bench at tt_1v80_25 took 644 CPU seconds beside four
# other runs and about 1150 s on the clock beside eight. Four at a time keeps
# CI's CPU time down, and memory at about 3 GB a run.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
test:
	$(PYTHON) -m pytest -q tests

# The whole read path, then the drawn slice and the bit cell alone; each runs even if one before fails.
check: netlist slice bitcell test
	status=0; \
	signoff run -j $(JOBS) signoff/rusense.toml || status=1; \
	signoff run -j $(JOBS) signoff/slice.toml || status=1; \
	signoff run -j $(JOBS) signoff/bitcell.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := $(or $(PYTHON_EXE),python3)
LEAVES := $(wildcard layout/leaf/*.tcl)
JOBS ?= $(shell nproc)

# DESIGN
# The block that `make` sizes and signs off.
DESIGN ?= designs/lna10g.tcl
BLOCK := $(basename $(notdir $(DESIGN)))

# TEST CELLS
CELLS := $(basename $(notdir $(wildcard layout/cells/*.tcl)))
GDS := $(CELLS:%=build/gds/%.gds)

# Cells with spirals get our own extraction, because Magic sees a spiral as wire.
COILED := $(basename $(notdir $(shell grep -l inductor2 cells/*.spice)))
EXTRACTED := $(COILED:%=build/extract/%.spice)

# Each step prints its time, so that CI shows where the minutes go.
timed = start=$$(date +%s); $(2); status=$$?; echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all size block leaves signoff-leaves signoff-block report tests check clean em em-mesh em-pair em-compare
.SECONDARY:
all: size block signoff-leaves signoff-block report

# SIZING
# Writes netlist/$(BLOCK).spice, which is committed, and build/$(BLOCK)/params.tcl.
size: tools
	@$(call timed,size $(BLOCK),bin/fortank size $(DESIGN) --jobs $(JOBS))

leaves: $(GDS) $(EXTRACTED)

build/extract/%.stub.gds: layout/cells/%.tcl layout/build.tcl $(LEAVES)
	@mkdir -p build/log build/extract
	@FORTANK_STUB=1 CELL=$* GDS=$@ $(MAGIC) layout/build.tcl </dev/null >build/log/$*.stub.log 2>&1 \
	  || { tail -n 5 build/log/$*.stub.log; exit 1; }

build/extract/%.spice: build/gds/%.gds build/extract/%.stub.gds cells/%.spice extract/own.py extract/stub_nets.tcl extract/coil_cap.tcl fortank/spiral.tcl
	@$(PYTHON) extract/own.py $* build/gds/$*.gds build/extract/$*.stub.gds cells/$*.spice $@

build/gds/%.gds: layout/cells/%.tcl layout/build.tcl $(LEAVES)
	@mkdir -p build/log build/gds
	@CELL=$* GDS=$@ $(MAGIC) layout/build.tcl </dev/null >build/log/$*.layout.log 2>&1 \
	  || { tail -n 5 build/log/$*.layout.log; exit 1; }
	@test -s $@ || { echo "layout: $* wrote no GDS"; exit 1; }
	@$(PYTHON) layout/ind_pins.py $@ || { rm -f $@; exit 1; }

# BLOCK LAYOUT
# The block is drawn from the parameters that `make size` writes, and gets
# our own extraction, as the spiral cells do.
PARAMS := build/$(BLOCK)/params.tcl
# Gate nets of the fingers that take the kit's gate resistance (rfmode 1).
RF_GATES := gate1,gate2
# Nets whose wire resistance our extraction carries: the tank's loop through
# Ltank, M3 or Rtank, and Ctank, the supply that M3 and Ctank share, and the
# bypass and ground that return the supply and the spirals' ground leads.
RC_NETS := tank,VDD,drain2,bypass,VSS
BLOCK_LAYOUT := layout/$(BLOCK).tcl layout/build.tcl $(LEAVES) fortank/spiral.tcl fortank/floorplan.tcl

block: build/extract/$(BLOCK).spice

$(PARAMS):
	@$(MAKE) --no-print-directory size

build/gds/$(BLOCK).gds: $(PARAMS) $(BLOCK_LAYOUT)
	@mkdir -p build/log build/gds
	@$(call timed,layout $(BLOCK),CELL=$(BLOCK) CELL_FILE=layout/$(BLOCK).tcl PARAMS=$(PARAMS) GDS=$@ \
	  $(MAGIC) layout/build.tcl </dev/null >build/log/$(BLOCK).layout.log 2>&1 \
	  || { tail -n 5 build/log/$(BLOCK).layout.log; exit 1; })
	@test -s $@ || { echo "layout: $(BLOCK) wrote no GDS"; exit 1; }
	@$(PYTHON) layout/ind_pins.py $@ || { rm -f $@; exit 1; }

build/extract/$(BLOCK).stub.gds: $(PARAMS) $(BLOCK_LAYOUT)
	@mkdir -p build/log build/extract
	@FORTANK_STUB=1 CELL=$(BLOCK) CELL_FILE=layout/$(BLOCK).tcl PARAMS=$(PARAMS) GDS=$@ \
	  $(MAGIC) layout/build.tcl </dev/null >build/log/$(BLOCK).stub.log 2>&1 \
	  || { tail -n 5 build/log/$(BLOCK).stub.log; exit 1; }

build/extract/$(BLOCK).spice: build/gds/$(BLOCK).gds build/extract/$(BLOCK).stub.gds netlist/$(BLOCK).spice \
  extract/own.py extract/stub_nets.tcl extract/coil_cap.tcl extract/coupling.tcl fortank/spiral.tcl fortank/floorplan.tcl
	@$(call timed,extraction $(BLOCK),$(PYTHON) extract/own.py --resistance $(RC_NETS) --routes build/gds/$(BLOCK).routes --coupling --gate-resistance $(RF_GATES) $(BLOCK) build/gds/$(BLOCK).gds \
	  build/extract/$(BLOCK).stub.gds netlist/$(BLOCK).spice $@)

signoff-leaves: leaves
	@$(call timed,signoff leaves,signoff run signoff/leaves.toml)

signoff-block: block
	@$(call timed,signoff $(BLOCK),signoff run signoff/$(BLOCK).toml)

# The block's figures by row, with the loss of the supply impedance.
report:
	@bin/fortank report build/signoff/$(BLOCK)

# The tests read the own extractions of the spiral cells and of the block, so
# they are built first.
tests: tools $(EXTRACTED) build/extract/$(BLOCK).spice
	@$(call timed,unit tests,tclsh tests/all.tcl)

check: tools
	@$(call timed,leaf cells,$(MAKE) --no-print-directory leaves)
	@$(MAKE) --no-print-directory tests
	@$(MAKE) --no-print-directory signoff-leaves
	@$(MAKE) --no-print-directory signoff-block
	@$(MAKE) --no-print-directory report

# TOOLS
# The EDA tools come with the machine. tclsh and GNU patch (which signoff uses
# to plant faults) are Debian's and are installed where missing, and
# scikit-rf, which recomputes K and B1 in the tests, comes from PyPI.
SKRF_VERSION := 2.3.0
.PHONY: tools
tools:
	@for tool in magic ngspice klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool, which the machine must provide"; exit 1; }; done
	@missing=""; for pair in tclsh:tcl patch:patch; do \
	  command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; done; \
	  [ -z "$$missing" ] || { apt-get update -q && apt-get install -y -q $$missing; } \
	  || { echo "could not install$$missing"; exit 1; }
	@$(PYTHON) -c "import klayout.db" || { echo "missing: the klayout module in $(PYTHON)"; exit 1; }
	@$(PYTHON) -c "import skrf, sys; sys.exit(skrf.__version__ != '$(SKRF_VERSION)')" 2>/dev/null \
	  || $(PYTHON) -m pip install -q scikit-rf==$(SKRF_VERSION) \
	  || { echo "could not install scikit-rf $(SKRF_VERSION) into $(PYTHON)"; exit 1; }

# FIELD SOLVE
# Outside CI. Palace, gds2palace and scikit-rf are installed from the registry
# into a virtual environment under build/em, and the solves run one at a time,
# each on every core.
EM_VENV := build/em/venv
EM_PYTHON := $(EM_VENV)/bin/python
EM_MESH ?= 2
EM_CORES ?= $(shell nproc)
EM_BARS := TopMetal2_30 TopMetal2_60 TopMetal1_30 TopMetal1_60
# Spirals solved beside the test cells, each class at more diameters (em/coils.tcl).
EM_COILS := $(shell sed -n 's/^ *\(em_[a-z0-9_]*\) .*/\1/p' em/coils.tcl)
EM_SOLVED := $(COILED:%=build/em/results/%/port-S.csv) $(EM_COILS:%=build/em/results/%/port-S.csv) \
  $(EM_BARS:%=build/em/results/bar_%/port-S.csv)

$(EM_VENV)/installed: em/requirements.txt
	@rm -rf $(EM_VENV)
	@python3 -m venv $(EM_VENV)
	@$(EM_VENV)/bin/pip install -q --no-deps -r em/requirements.txt
	@touch $@

build/em/cells/bar_%.gds: em/prepare.py
	@$(PYTHON) em/prepare.py bar $(word 1,$(subst _, ,$*)) 5 $(word 2,$(subst _, ,$*)) $@

build/gds/em_%.gds: em/coils.tcl layout/build.tcl $(LEAVES)
	@mkdir -p build/log build/gds
	@CELL=em_$* CELL_FILE=em/coils.tcl GDS=$@ $(MAGIC) layout/build.tcl </dev/null >build/log/em_$*.layout.log 2>&1 \
	  || { tail -n 5 build/log/em_$*.layout.log; exit 1; }
	@test -s $@ || { echo "layout: em_$* wrote no GDS"; exit 1; }
	@$(PYTHON) layout/ind_pins.py $@ || { rm -f $@; exit 1; }

build/em/cells/%.gds: build/gds/%.gds em/prepare.py
	@$(PYTHON) em/prepare.py spiral $* $< $@

build/em/results/%/port-S.csv: build/em/cells/%.gds em/solve.py $(EM_VENV)/installed
	@echo "em: solving $* on $(EM_CORES) cores"
	@PATH=$(CURDIR)/$(EM_VENV)/bin:$$PATH $(EM_PYTHON) em/solve.py $< build/em/results/$* $(EM_MESH) $(EM_CORES) \
	  > build/em/$*.log 2>&1 || { tail -n 5 build/em/$*.log; exit 1; }
	@tail -n 1 build/em/$*.log

.NOTPARALLEL: $(EM_SOLVED)

# The table is committed, so it is written anew from whatever solves are in
# build/em, and a clean clone solves them all.
em: $(EM_SOLVED)
	@$(EM_PYTHON) em/crosscheck.py build/em/results
	@$(EM_PYTHON) em/reduce.py build/em/results build/em/cells models/spiral_em.csv

# The mesh check solves spiral_1t once more at 1 um at the metal edges.
em-mesh: build/em/results/spiral_1t/port-S.csv
	@PATH=$(CURDIR)/$(EM_VENV)/bin:$$PATH $(EM_PYTHON) em/solve.py build/em/cells/spiral_1t.gds \
	  build/em/mesh/spiral_1t 1 $(EM_CORES) > build/em/mesh.log 2>&1 || { tail -n 5 build/em/mesh.log; exit 1; }
	@$(PYTHON) em/meshcheck.py build/em/results/spiral_1t build/em/mesh/spiral_1t

# The two spirals with the largest coupling, at their floorplan places, solved
# together with four ports and compared with the segment code's coupling. The
# pair is solved on a coarser mesh than the single coils (EM_PAIR_MESH um at
# the metal edges), because at 2 um it would not fit in memory, and with more
# air around it (EM_PAIR_AIR um), because the absorbing boundary at 100 um
# doubled the coupling of two coils 400 um apart. Its result stays out of
# build/em/results, whose every folder make em reduces as a two-port.
EM_PAIR_MESH ?= 4
EM_PAIR_AIR ?= 1500
EM_PAIR_LAST ?= 10
em-pair: size $(EM_VENV)/installed
	@$(PYTHON) em/pair.py layout build/$(BLOCK)/params.tcl netlist/$(BLOCK).spice netlist/$(BLOCK).coupling.spice \
	  build/em/pair
	@echo "em: solving the pair on $(EM_CORES) cores"
	@PATH=$(CURDIR)/$(EM_VENV)/bin:$$PATH $(EM_PYTHON) em/solve.py build/em/pair/pair.gds build/em/pair_results/pair \
	  $(EM_PAIR_MESH) $(EM_CORES) $(EM_PAIR_AIR) $(EM_PAIR_LAST) > build/em/pair.log 2>&1 \
	  || { tail -n 5 build/em/pair.log; exit 1; }
	@tail -n 1 build/em/pair.log
	@$(PYTHON) em/pair.py compare build/em/pair build/em/pair_results/pair

# Today's model beside the committed solve.
em-compare:
	@$(PYTHON) em/compare.py models/spiral_em.csv
	@echo
	@$(PYTHON) em/compare.py models/spiral_em.csv --hold

clean:
	rm -rf build

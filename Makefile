# Hyatherm build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
BLOCK := blocks/tsense

.PHONY: all netlist layout lef extract rings sizing cores optimise transfer model check-model signoff mc \
  mc-corners datasheet test pictures clean

all: netlist layout signoff

netlist:
	$(PYTHON) -m hyatherm.schematic stamp $(BLOCK)/tsense_ref.sch $(BLOCK)/sizing.json
	$(PYTHON) -m hyatherm.schematic netlist $(BLOCK)/tsense_ref.sch build/netlist
	$(PYTHON) -m hyatherm.schematic stamp $(BLOCK)/tsense.sch $(BLOCK)/sizing.json --part cores
	$(PYTHON) -m hyatherm.schematic netlist $(BLOCK)/tsense.sch build/netlist

# Pins of the block's LEF abstract, NAME:DIRECTION:USE
TSENSE_PINS := --pin vdd:inout:power --pin vss:inout:ground --pin vp:output --pin vn:output --pin iout:output:analog

layout:
	$(PYTHON) $(BLOCK)/ref_layout.py
	$(PYTHON) $(BLOCK)/layout.py
	$(PYTHON) -m hyatherm.lef build/gds/tsense.gds build/lef/tsense.lef $(TSENSE_PINS)
	$(PYTHON) blocks/primitives/layout.py

# The LEF abstract is committed, and sign-off checks that it equals the one just built
lef: layout
	cp build/lef/tsense.lef $(BLOCK)/tsense.lef

# Extract the block alone, to build/extracted/tsense.spice, for the testbench and the model check
extract: netlist layout
	$(SIGNOFF) extract signoff/tsense.toml tsense

# Every pair and PNP array inside a closed tap ring
rings: layout
	$(PYTHON) -m hyatherm.rules.rings --expect pair --expect pnp8 build/gds/*.gds

# Sizing is slow and its results are committed, so neither is part of all
sizing:
	$(PYTHON) -m hyatherm.sizing.reference

cores: netlist
	$(PYTHON) -m hyatherm.sizing.cores

optimise: netlist
	$(PYTHON) -m hyatherm.sizing.optimise

# The published transfer function is committed, so it is fitted again on request only, to the extracted block
transfer: extract
	$(PYTHON) -m hyatherm.benches.transfer --netlist build/extracted/tsense.spice --view extracted

# The behavioural model is committed too, and fitted again on request only
model: extract
	$(PYTHON) -m hyatherm.model fit

check-model: extract
	$(PYTHON) -m hyatherm.model check

signoff: netlist layout
	$(SIGNOFF) run signoff/tsense.toml

# Monte Carlo of the extracted block, outside CI: 500 samples at tt, or at each of the five corners
MC_SAMPLES := 500
JOBS ?= 8

# Run one signoff sim of tempsweep and summarise it: $(1) its name, $(2) the corner option
define monte_carlo
	start=$$(date +%s) && commit=$$(git rev-parse --short HEAD) && \
	$(SIGNOFF) sim signoff/tsense.toml tempsweep $(2) --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc/$(1) && \
	$(PYTHON) -m hyatherm.benches.mc build/mc/$(1) --samples $(MC_SAMPLES) --csv doc/mc/$(1).csv \
	  --command "$(strip signoff sim signoff/tsense.toml tempsweep $(2) --samples $(MC_SAMPLES) -j $(JOBS))" \
	  --commit $$commit --seconds $$(( $$(date +%s) - start ))
endef

mc: netlist layout
	$(call monte_carlo,tt,--corner tt)

mc-corners: netlist layout
	$(call monte_carlo,corners,)

# Draw the schematics and the layout for the documents, on request only
# xschem writes PNG only through an X display, so it runs under xvfb-run with a HOME of its own.
PICTURES := doc/pictures

# Print one schematic: $(1) its name, $(2) the picture's width and height, $(3) sym for a symbol
define draw_schematic
	home=$$(mktemp -d) && mkdir $$home/.xschem && \
	HOME=$$home xvfb-run -a xschem --rcfile xschemrc --tcl "set dark_colorscheme 0" \
	  --command "xschem print svg $(PICTURES)/$(1)_$(or $(3),sch).svg $(2); \
	    xschem print png $(PICTURES)/$(1)_$(or $(3),sch).png $(2); xschem exit closewindow force" \
	  $(BLOCK)/$(1).$(or $(3),sch); status=$$?; rm -rf $$home; exit $$status
	@test -s $(PICTURES)/$(1)_$(or $(3),sch).svg && test -s $(PICTURES)/$(1)_$(or $(3),sch).png
	@echo "wrote $(PICTURES)/$(1)_$(or $(3),sch).svg and .png"
endef

PRIMITIVES := prim_mirror prim_stack prim_nring prim_pring prim_pair prim_mim prim_xres prim_pnp8

pictures: netlist layout
	$(PYTHON) $(PICTURES)/draw_layout.py
	$(PYTHON) $(PICTURES)/draw_layout.py build/gds/tsense.gds $(PICTURES)/tsense_layout.png 1000
	for cell in $(PRIMITIVES); do \
	  $(PYTHON) $(PICTURES)/draw_layout.py build/gds/$$cell.gds $(PICTURES)/$${cell}_layout.png 600 || exit 1; done
	@command -v xvfb-run > /dev/null || { echo "error: xvfb-run is missing (apt-get install xvfb)" >&2; exit 1; }
	mkdir -p $(PICTURES)
	$(call draw_schematic,tsense_ref,2400 2250)
	$(call draw_schematic,tsense,2400 2000)
	$(call draw_schematic,tsense,800 600,sym)
	$(call draw_schematic,tb_tsense,1600 1000)

test: netlist layout rings extract
	$(PYTHON) -m pytest -v tests
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/tsense.toml

clean:
	rm -rf build

# Datasheet of tsense from a fresh sign-off, the schematic at tt and the Monte Carlo records in doc/mc
DATASHEET_JOBS ?= 4
DATASHEET_SIGNOFF = $(SIGNOFF) run signoff/tsense.toml -j $(DATASHEET_JOBS)
DATASHEET_SCHEMATIC = $(SIGNOFF) sim signoff/tsense.toml op tempsweep startup supply iref --corner tt --schematic \
  --samples 0 -j $(DATASHEET_JOBS) --out build/signoff/schematic

datasheet: netlist layout
	$(DATASHEET_SIGNOFF)
	$(DATASHEET_SCHEMATIC)
	$(PYTHON) -m hyatherm.datasheet --signoff-command "$(DATASHEET_SIGNOFF)" \
	  --schematic-command "$(DATASHEET_SCHEMATIC)"

# Hyatherm build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
BLOCK := blocks/tsense

.PHONY: all netlist layout sizing cores signoff test pictures clean

all: netlist layout signoff

netlist:
	$(PYTHON) -m hyatherm.schematic stamp $(BLOCK)/tsense_ref.sch $(BLOCK)/sizing.json
	$(PYTHON) -m hyatherm.schematic netlist $(BLOCK)/tsense_ref.sch build/netlist
	$(PYTHON) -m hyatherm.schematic stamp $(BLOCK)/tsense.sch $(BLOCK)/sizing.json --part cores
	$(PYTHON) -m hyatherm.schematic netlist $(BLOCK)/tsense.sch build/netlist

layout:
	$(PYTHON) $(BLOCK)/ref_layout.py

# Sizing is slow and its results are committed, so neither is part of all
sizing:
	$(PYTHON) -m hyatherm.sizing.reference

cores: netlist
	$(PYTHON) -m hyatherm.sizing.cores

signoff: netlist layout
	$(SIGNOFF) run signoff/tsense.toml

# Draw the schematic and the layout for the documents, on request only
# xschem writes PNG only through an X display, so it runs under xvfb-run with a HOME of its own.
PICTURES := doc/pictures
pictures: netlist layout
	$(PYTHON) $(PICTURES)/draw_layout.py
	@command -v xvfb-run > /dev/null || { echo "error: xvfb-run is missing (apt-get install xvfb)" >&2; exit 1; }
	mkdir -p $(PICTURES)
	home=$$(mktemp -d) && mkdir $$home/.xschem && \
	HOME=$$home xvfb-run -a xschem --rcfile xschemrc --tcl "set dark_colorscheme 0" \
	  --command "xschem print svg $(PICTURES)/tsense_ref_sch.svg 2400 2250; \
	    xschem print png $(PICTURES)/tsense_ref_sch.png 2400 2250; xschem exit closewindow force" \
	  $(BLOCK)/tsense_ref.sch; status=$$?; rm -rf $$home; exit $$status
	@test -s $(PICTURES)/tsense_ref_sch.svg && test -s $(PICTURES)/tsense_ref_sch.png
	@echo "wrote $(PICTURES)/tsense_ref_sch.svg and .png"
	home=$$(mktemp -d) && mkdir $$home/.xschem && \
	HOME=$$home xvfb-run -a xschem --rcfile xschemrc --tcl "set dark_colorscheme 0" \
	  --command "xschem print svg $(PICTURES)/tsense_sch.svg 2400 2000; \
	    xschem print png $(PICTURES)/tsense_sch.png 2400 2000; xschem exit closewindow force" \
	  $(BLOCK)/tsense.sch; status=$$?; rm -rf $$home; exit $$status
	@test -s $(PICTURES)/tsense_sch.svg && test -s $(PICTURES)/tsense_sch.png
	@echo "wrote $(PICTURES)/tsense_sch.svg and .png"

test: netlist layout
	$(PYTHON) -m pytest -v tests
	$(SIGNOFF) run signoff/tsense.toml

clean:
	rm -rf build

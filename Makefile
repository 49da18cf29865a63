# Hyatherm build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
BLOCK := blocks/tsense

.PHONY: all netlist layout sizing signoff test pictures clean

all: netlist layout signoff

netlist:
	$(PYTHON) -m hyatherm.schematic stamp $(BLOCK)/tsense_ref.sch $(BLOCK)/sizing.json
	$(PYTHON) -m hyatherm.schematic netlist $(BLOCK)/tsense_ref.sch build/netlist

layout:
	$(PYTHON) $(BLOCK)/ref_layout.py

# Sizing is slow and its result is committed, so it is not part of all
sizing:
	$(PYTHON) -m hyatherm.sizing.reference

# Pictures for the documents are made on request only
pictures: layout
	$(PYTHON) doc/pictures/draw_layout.py

signoff: netlist layout
	$(SIGNOFF) run signoff/tsense.toml

test: netlist layout
	$(PYTHON) -m pytest -v tests
	$(SIGNOFF) run signoff/tsense.toml

clean:
	rm -rf build

# bison-readout
PYTHON ?= python3
CONFIG := signoff/readout.toml
PDK_ROOT ?= /opt/pdk

.PHONY: all readout clocks layout test check signoff clean

all: readout

# typical readout: dark, 10 e- and 40 e- rows at tt
readout: layout
	signoff sim $(CONFIG) readout --corner tt

# regenerate the row clocks into build/; signoff's rebuilt check compares them with the committed ones
clocks:
	$(PYTHON) benches/rowclocks.py build/clocks

# column core GDS from the kit's device generators
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/colcore.tcl build/layout/colcore.gds < /dev/null

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/colcore.toml
	signoff run $(CONFIG)

check: clocks layout test signoff
	@echo "pending items:"
	@cat signoff/pending

clean:
	rm -rf build

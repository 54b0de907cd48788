# bison-readout
PYTHON ?= python3
CONFIG := signoff/readout.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

.PHONY: all readout clocks layout plots crossed attempts logic flow test check signoff clean

all: readout

# typical readout: dark, 10 e- and 40 e- rows at tt
readout: layout
	signoff sim $(CONFIG) readout --corner tt

# regenerate the row clocks into build/; signoff's rebuilt check compares them with the committed ones
clocks:
	$(PYTHON) -m benches.rowclocks build/clocks

# column core GDS from the kit's device generators, and its LEF abstract read back from that GDS
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/layout/colcore.lef
	$(MAGIC) layout/colcore.tcl build/layout/colcore.gds < /dev/null
	$(MAGIC) layout/colcore_lef.tcl build/layout/colcore.gds build/layout/colcore.lef < /dev/null

# datasheet plots: the layout from the GDS, the curves from the last make signoff run and the model
plots: layout
	$(PYTHON_EXE) doc/plot_layout.py
	PYTHONPATH=. $(PYTHON) doc/plots.py

# crossed corners, outside CI: the short benches at the crossings of the process, supply and temperature ranges
CROSSINGS := ss_cold_high,ff_hot_low,ff_cold_low,ss_cold_lowcap,ss_hot_lowcap,ff_hot_highcap,fs_cold,fs_hot,sf_cold,sf_hot
crossed: layout
	{ echo "Crossed-corner record, written by make crossed from signoff sim on benches/crossed.toml; misses are kept"; \
	  signoff sim benches/crossed.toml azloop cg dark rowsel range startup vbline trimdac wcomp flags --corner $(CROSSINGS) --samples 0 \
	    --out build/signoff/crossed; } 2>&1 | tee doc/crossed_corners.txt

# stretch read-noise attempts, outside CI: lone devices at the pixel's bias through the CDS weight
attempts:
	$(PYTHON) -m benches.attempts build/attempts

# V_b1 search logic: the Icarus bench, and the stock OpenROAD flow into build/flow with its derated timing
logic:
	$(PYTHON) -m benches.logic_bench

flow:
	$(PYTHON) -m benches.flow_bench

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

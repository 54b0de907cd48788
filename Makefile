# bison-readout
PYTHON ?= python3
CONFIG := signoff/readout.toml

.PHONY: all readout clocks test check signoff clean

all: readout

# typical readout: dark, 10 e- and 40 e- rows at tt
readout:
	signoff sim $(CONFIG) readout --corner tt

# regenerate the row clocks into build/; signoff's rebuilt check compares them with the committed ones
clocks:
	$(PYTHON) benches/rowclocks.py build/clocks

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: clocks test signoff
	@echo "pending items:"
	@cat signoff/pending

clean:
	rm -rf build

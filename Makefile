PYTHON ?= python3
DESIGN ?= design/pecdac8.toml
SIGNOFF ?= signoff/pecdac8.toml
PECDAC = PYTHONPATH=src $(PYTHON) -m pecdac.cli
INSTALLED = build/.installed

all: build

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

build: $(INSTALLED)
	$(PECDAC) build --design $(DESIGN)
	$(PECDAC) netlist --design $(DESIGN) --out build/netlist --benches build/benches

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

extract: build
	signoff extract $(SIGNOFF) pecdac8_bootsw

check-bootsw: extract
	$(PECDAC) check-bootsw --design $(DESIGN) --doc doc/bootsw.md

signoff: build
	signoff run $(SIGNOFF)

clean:
	rm -rf build

.PHONY: all build test extract check-bootsw signoff clean

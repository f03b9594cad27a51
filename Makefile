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
	$(PECDAC) build --design $(DESIGN) --out build/netlist --benches build/benches

# The committed netlists and generated benches; signoff's rebuilt check holds them to build/.
views: $(INSTALLED)
	$(PECDAC) netlist --design $(DESIGN)

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

extract: build
	signoff extract $(SIGNOFF) pecdac8_bootsw

# The report lists the cell's signoff figures when a signoff run of this layout is at hand.
RUN = build/signoff/pecdac8
check-bootsw: extract
	$(PECDAC) check-bootsw --design $(DESIGN) --doc doc/bootsw.md $(if $(wildcard $(RUN)/report.json),--signoff $(RUN))

signoff: build
	signoff run $(SIGNOFF)

clean:
	rm -rf build

.PHONY: all build views test extract check-bootsw signoff clean

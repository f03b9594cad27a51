PYTHON ?= python3
DESIGN ?= design/pecdac8.toml
SIGNOFF ?= signoff/pecdac8.toml
PECDAC = PYTHONPATH=src $(PYTHON) -m pecdac.cli
INSTALLED = build/.installed

all: build views

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

# Netlists and layouts of the drawn cells, under build/
cells: $(INSTALLED)
	$(PECDAC) build --design $(DESIGN) --out build/netlist --benches build/benches

extract: cells
	signoff extract $(SIGNOFF) pecdac8_bootsw

# Characterisation of every candidate at every corner, then the sizing, all under build/
build: extract
	$(PECDAC) characterise --design $(DESIGN)
	$(PECDAC) size --design $(DESIGN) --out build/sizing.json --doc build/doc/sizing.md

# The committed netlists, generated benches and sizing report; signoff's rebuilt check holds them to build/.
views: build
	$(PECDAC) netlist --design $(DESIGN)
	cp build/doc/sizing.md doc/sizing.md

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# The own checks read what `make build` wrote, and refuse an extraction older than its layout.
# The report lists the cell's signoff figures when a signoff run of this layout is at hand.
RUN = build/signoff/pecdac8
check-bootsw: $(INSTALLED)
	$(PECDAC) check-bootsw --design $(DESIGN) --doc doc/bootsw.md $(if $(wildcard $(RUN)/report.json),--signoff $(RUN))

# The sizing against independent ngspice runs; a failure listed in signoff/pending is reported and passes.
check-sizing: $(INSTALLED)
	$(PECDAC) check-sizing --design $(DESIGN) --doc doc/sizing_checks.md

signoff: build
	signoff run $(SIGNOFF)

clean:
	rm -rf build

.PHONY: all cells extract build views test check-bootsw check-sizing signoff clean

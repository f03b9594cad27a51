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

# Characterisation of every candidate at every corner and the unit choice, then the capacitor array at its
# measured pitch with its extracted bit weights, then the switches and inverters sized on that extraction, all
# under build/
build: extract
	$(PECDAC) characterise --design $(DESIGN)
	$(PECDAC) unit --design $(DESIGN)
	$(PECDAC) pitch --design $(DESIGN)
	$(PECDAC) array --design $(DESIGN)
	signoff extract $(SIGNOFF) pecdac8_array
	$(PECDAC) weights --design $(DESIGN)
	$(PECDAC) size --design $(DESIGN)

# The array alone, from the unit choice and pitch study already in build/
array: $(INSTALLED)
	$(PECDAC) array --design $(DESIGN)

# The committed netlists, generated benches and sizing report; signoff's rebuilt check holds them to build/.
views: build
	$(PECDAC) netlist --design $(DESIGN)
	cp build/netlist/pecdac8_array.spice build/netlist/pecdac8_pitch.spice netlist/
	cp build/doc/sizing.md build/doc/array_* doc/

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

# Every site of the array's ring and middle column a unit on VSS, and a closed tap ring around it
check-ring: $(INSTALLED)
	$(PECDAC) check-ring --design $(DESIGN)

# The array extracted once more with wiring resistance, and the MSB settling on both extractions. The rc
# netlist takes minutes a transient, so this runs by hand and its record, doc/sizing_rc.json, is committed.
RC = build/rc
rc-study: $(INSTALLED)
	$(PECDAC) rc-config --out $(RC)/pecdac8_rc.toml
	cp -p build/extracted/pecdac8_array.spice $(RC)/pecdac8_array_c.spice
	signoff extract $(RC)/pecdac8_rc.toml pecdac8_array
	mv build/extracted/pecdac8_array.spice $(RC)/pecdac8_array.spice
	cp -p $(RC)/pecdac8_array_c.spice build/extracted/pecdac8_array.spice
	$(PECDAC) rc-study --design $(DESIGN)

signoff: build
	signoff run $(SIGNOFF)

clean:
	rm -rf build

.PHONY: all cells extract build array views test check-bootsw check-sizing check-ring rc-study signoff clean

PYTHON ?= python3
DESIGN ?= design/pecdac8.toml
SIGNOFF ?= signoff/pecdac8.toml

# The project's own Python runs in a virtual environment made from PYTHON, so that an externally managed system
# interpreter (Debian's) serves as well as a user-installed one.
VENV ?= .venv
VENV_PYTHON = $(VENV)/bin/python
PECDAC = PYTHONPATH=src $(VENV_PYTHON) -m pecdac.cli
INSTALLED = $(VENV)/.installed

all: build views

$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# Netlists and layouts of the drawn cells, under build/
cells: $(INSTALLED)
	$(PECDAC) build --design $(DESIGN) --out build/netlist --benches build/benches

extract: cells
	signoff extract $(SIGNOFF) pecdac8_bootsw

# Characterisation of every candidate at every corner and the unit choice, then the capacitor array at its
# measured pitch with its extracted bit weights, then the switches and inverters sized on that extraction, then
# the gating and drive cells and the whole pecdac8 drawn and extracted, all under build/
build: extract
	$(PECDAC) characterise --design $(DESIGN)
	$(PECDAC) unit --design $(DESIGN)
	$(PECDAC) pitch --design $(DESIGN)
	$(PECDAC) array --design $(DESIGN)
	signoff extract $(SIGNOFF) pecdac8_array
	$(PECDAC) weights --design $(DESIGN)
	$(PECDAC) size --design $(DESIGN)
	$(PECDAC) block --design $(DESIGN)
	signoff extract $(SIGNOFF) pecdac8

# The array alone, from the unit choice and pitch study already in build/
array: $(INSTALLED)
	$(PECDAC) array --design $(DESIGN)

# The committed netlists, generated benches and sizing report; signoff's rebuilt check holds them to build/.
views: build
	$(PECDAC) netlist --design $(DESIGN)
	cp build/netlist/pecdac8_array.spice build/netlist/pecdac8_pitch.spice build/netlist/pecdac8.spice netlist/
	cp build/doc/sizing.md build/doc/array_* doc/

# The ring check's tests edit copies of the array that `make build` drew, and the block's tests read its netlist
# and the drive cell drawn under the array.
test: $(INSTALLED)
	$(VENV_PYTHON) -m pytest -q tests

# The own checks read what `make build` wrote, refuse an extraction older than its layout, and write their reports
# under build/doc/. The bootsw report lists the cell's signoff figures when a signoff run of this layout is at hand.
RUN = build/signoff/pecdac8
check-bootsw: $(INSTALLED)
	$(PECDAC) check-bootsw --design $(DESIGN) --doc build/doc/bootsw.md $(if $(wildcard $(RUN)/report.json),--signoff $(RUN))

# The sizing against independent ngspice runs; a failure listed in signoff/pending is reported and passes.
check-sizing: $(INSTALLED)
	$(PECDAC) check-sizing --design $(DESIGN) --doc build/doc/sizing_checks.md

# One conversion of the extracted pecdac8 at tt, judged against the charge redistribution of its extracted
# capacitances
check-conversion: $(INSTALLED)
	$(PECDAC) check-conversion --design $(DESIGN) --doc build/doc/conversion.md

# The own checks' reports into doc/, once `make signoff` and then both checks have run on this build
docs:
	@grep -qs '^## Rows judged by signoff' build/doc/bootsw.md || { echo "make docs: build/doc/bootsw.md has no signoff rows; run make signoff, then make check-bootsw" >&2; exit 1; }
	@test -f build/doc/sizing_checks.md || { echo "make docs: no build/doc/sizing_checks.md; run make check-sizing" >&2; exit 1; }
	@test -f build/doc/conversion.md || { echo "make docs: no build/doc/conversion.md; run make check-conversion" >&2; exit 1; }
	cp build/doc/bootsw.md build/doc/sizing_checks.md build/doc/conversion.md doc/

# Every site of the array one unit on its centre, the dummies' plates on the vss guard ring's net, and a closed
# tap ring around them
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

.PHONY: all cells extract build array views test check-bootsw check-sizing check-conversion docs check-ring rc-study signoff clean

# pecdac-sizer

pecdac-sizer sizes, draws and characterises switched-capacitor DACs for SAR converters on SKY130. From a short design file it characterises every candidate device with ngspice at the corners of the specification, applies the settling, mismatch, noise and leakage relations to choose the unit capacitor, the switch widths and the device flavours, renders the schematic netlists from Jinja2 templates, draws each cell in Magic from generated Tcl with the kit's device generators, and runs ngspice benches on the extracted cells. The first block is pecdac8, a differential 8-bit charge-redistribution DAC for 1.2 V. It is drawn whole from five cells: pecdac8_bootsw, the gate-boosted nfet_01v8_lvt switch used for sampling and for the top-plate reset; pecdac8_array, the common-centroid array of 2 x 256 cap_mim_m3_1 units with its dummy ring and guard ring; pecdac8_drive, the bottom-plate inverters between VREFP and VREFN with their code drivers; pecdac8_ctrl, the PD gating of the four boost cells; and the top cell pecdac8, whose LEF abstract, with each pin's direction and use, the build writes beside its GDS. doc/pecdac8.md describes the block. doc/sizing.md gives every chosen value with the relation, the corner and the run that produced it, doc/array.md describes the array, and doc/array_pitch.md and doc/array_weights.md give its measured pitch and extracted bit weights.

## Set-up

The tool needs Python 3.11 or newer, ngspice, Magic, Netgen and KLayout on PATH, and the sky130A kit under `$PDK_ROOT`. On first use `make` makes a virtual environment in .venv from `python3` (or from `PYTHON=...`) and installs the package there with Jinja2, NumPy, the klayout module and pytest (`pip install -e '.[test]'`), so an externally managed system interpreter such as Debian's serves as well as a user-installed one. On Debian the venv module comes with the python3-venv package. The kit's own KLayout scripts keep the interpreter that `$PYTHON_EXE` names.

Each ngspice run uses one thread, and the benches run them in a pool of as many workers as this process has cores; `PECDAC_JOBS=N` lowers the pool to N.

```
make          # sizes pecdac8 from design/pecdac8.toml and renders netlist/ and doc/sizing.md
make test     # the unit tests, the short ngspice tests and the ring check's tests on the drawn array
```

`make test` runs after `make build`, because the ring check's tests edit copies of the array that the build drew, and fail without it.

| Target | Does |
|---|---|
| `make` | `make build`, then `make views` |
| `make cells` | renders build/netlist/ and build/benches/, and draws build/layout/*.gds |
| `make build` | `make cells`, extracts pecdac8_bootsw with `signoff extract`, characterises every candidate at every corner (build/char/*.json) and chooses the unit capacitor (build/unit.json); then measures the array pitch by Magic's full DRC of a small array (build/doc/array_pitch.*, and the study cell pecdac8_pitch), draws pecdac8_array at the design file's pitch, extracts it and writes its bit weights (build/doc/array_weights.md); then sizes the switches, bottom-plate inverters, code drivers and PD gating on the extracted array and steps every bit on it at ss_cold (build/sizing.json, build/doc/sizing.md); last, draws pecdac8_ctrl, pecdac8_drive and pecdac8 with its LEF (build/layout/) and extracts pecdac8 |
| `make array` | draws pecdac8_array again from the unit choice and pitch study already in build/ |
| `make views` | renders the committed netlist/ (pecdac8.spice holds the gating cell, the drive cell and the top cell) and benches/bootsw_stress.sp and copies doc/sizing.md and doc/array_*, which signoff holds equal to build/ |
| `make test` | runs the tests under tests/ |
| `make check-bootsw` | after `make build`, holds the on-resistance of the extracted pecdac8_bootsw against the schematic's main switch at the same boost ratio and measures the cell's hold current from VDD with EN and PD low at every corner; writes build/doc/bootsw.md, with the cell's rows from build/signoff/pecdac8 when that run judged this layout |
| `make check-sizing` | after `make build`, holds the sizing against ngspice runs of its own: the tau of the sized MSB path against a transient of the extracted array with every sized inverter at ss_cold (20 %), and the settling of VTOPP - VTOPN on both MSB edges within ln(2^9) target taus; each bit net's load against an AC run of the extracted array (1 %); the switch's on-resistance against DC operating points of the extracted cell (25 %); and kT/C against integrated .noise of the tracking pair (20 %); and each bit's time constant with the wiring that the extracted pecdac8 adds to its nets, against the settling bound. Writes build/doc/sizing_checks.md. A failure listed as a crosscheck: row of signoff/pending is printed as a miss and passes |
| `make check-conversion` | after `make build`, runs one conversion of the extracted pecdac8 at tt (a +0.5 LSB input, the codes of an ideal SAR) and fails when VTOPP - VTOPN or either plate lies 1 LSB or more from the charge redistribution of the extracted capacitances at the end of any trial's 20 ns settling window or bit period; writes build/doc/conversion.md, with the plain binary values beside them. The run takes about 20 s |
| `make rc-study` | after `make build`, extracts pecdac8_array once more with wiring resistance and runs the MSB steps on both extractions; writes doc/sizing_rc.json, which doc/sizing.md reports. It takes about 8 minutes and is not part of CI |
| `make check-ring` | after `make build`, reads build/layout/pecdac8_array.gds with KLayout and fails unless every site of the array holds exactly one MIM unit on its centre, both plates of every dummy (the ring and the middle column) are on the guard ring's net, that net is the one under the vss label and carries no other label and no active unit's plate, and the p+ tap guard ring is one closed loop around every unit. The connectivity runs from the tap through met5 |
| `make docs` | copies build/doc/bootsw.md, build/doc/sizing_checks.md and build/doc/conversion.md into doc/; it refuses a bootsw report without the cell's signoff rows |
| `make signoff` | runs `signoff run signoff/pecdac8.toml` |

The committed reports doc/bootsw.md, doc/sizing_checks.md and doc/conversion.md change only in this order, so that the bootsw report carries the signoff run of the same layout:

```
make
make signoff
make check-bootsw check-sizing check-conversion
make docs
```

`pecdac --help` lists the commands behind these targets. A user error (a garbled file, a missing key, tool or kit) ends a command with one line and exit status 2. So does an input that is older than a file it was made from, such as a characterisation older than the design file or an extraction older than its layout: the line names both files, and the stage that made the input must run again.

## Sign-off

The project relies on `signoff`, the sign-off tool installed on the design machines, to judge every layout and the specification: DRC, LVS, extraction, the benches over corners and mismatch, the locked limits and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in signoff/pending, each with its reason, and is not signed off.

The specification is signoff/pecdac8.limits.toml, a locked copy that is never edited here. signoff/pecdac8.toml includes it and adds the cells, benches and the project's own rows.

## Layout of the repository

| Path | Holds |
|---|---|
| src/pecdac/core/ | what every block uses: the ngspice runner, kit corners, model lines and device limits, the design-file reader, freshness of inputs, the relations, the device sweeps, the boost cell pecdac8_bootsw with its characterisation and hold bench, netlist writing and the extracted-netlist reader, the Magic row placer and the GDS boundary, the number guard, the JSON reader and markdown tables |
| src/pecdac/pecdac8/ | pecdac8's stages: the schema of design/pecdac8.toml (design.py), the characterisation of its candidates, the array (placement, drawing, pitch, weights, ring check), the sizing and its report, the gating, drive and top cells, the cross-checks, the conversion check and the block's commands |
| src/pecdac/cli.py | the `pecdac` command; each block adds its subcommands from its own table |
| src/pecdac/*/templates/ | Jinja2 templates of decks, netlists and Magic Tcl, beside the code that renders them |
| design/ | design files |
| netlist/ | generated schematic netlists, committed with their generator |
| benches/ | signoff benches |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | reports and the design review table |
| tests/ | pytest in tests/core/ and tests/pecdac8/, as the package; tests/cases/ for own inputs, tests/fixtures/ for files from elsewhere, tests/faults/ for the planted faults of signoff/pecdac8.toml |

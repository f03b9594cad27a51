# pecdac-sizer

pecdac-sizer sizes, draws and characterises switched-capacitor DACs for SAR converters on SKY130. From a short design file it characterises every candidate device with ngspice at the corners of the specification, applies the settling, mismatch, noise and leakage relations to choose the unit capacitor, the switch widths and the device flavours, renders the schematic netlists from Jinja2 templates, draws each cell in Magic from generated Tcl with the kit's device generators, and runs ngspice benches on the extracted cells. The first block is pecdac8, a differential 8-bit charge-redistribution DAC for 1.2 V. Its drawn cells are pecdac8_bootsw, the gate-boosted nfet_01v8_lvt switch used for sampling and for the top-plate reset, and pecdac8_array, the common-centroid array of 2 x 256 cap_mim_m3_1 units with its dummy ring and guard ring. doc/sizing.md gives every chosen value with the relation, the corner and the run that produced it, doc/array.md describes the array, and doc/array_pitch.md and doc/array_weights.md give its measured pitch and extracted bit weights.

## Set-up

The tool needs Python 3.11 with Jinja2, NumPy and the klayout module, and pytest for the tests. ngspice, Magic, Netgen and KLayout must be on PATH, with the sky130A kit under `$PDK_ROOT`.

Each ngspice run uses one thread, and the benches run them in a pool of as many workers as this process has cores; `PECDAC_JOBS=N` lowers the pool to N.

```
make          # sizes pecdac8 from design/pecdac8.toml and renders netlist/ and doc/sizing.md
make test     # the unit tests and the short ngspice tests
```

Every target installs the package (`pip install -e '.[test]'`) on first use.

| Target | Does |
|---|---|
| `make` | `make build`, then `make views` |
| `make cells` | renders build/netlist/ and build/benches/, and draws build/layout/*.gds |
| `make build` | `make cells`, extracts pecdac8_bootsw with `signoff extract`, characterises every candidate at every corner (build/char/*.json) and chooses the unit capacitor (build/unit.json); then measures the array pitch by Magic's full DRC of a small array (build/doc/array_pitch.*, and the study cell pecdac8_pitch), draws pecdac8_array at the design file's pitch, extracts it and writes its bit weights (build/doc/array_weights.md); last, sizes the switches and bottom-plate inverters on the extracted array and steps every bit on it at ss_cold (build/sizing.json, build/doc/sizing.md) |
| `make array` | draws pecdac8_array again from the unit choice and pitch study already in build/ |
| `make views` | renders the committed netlist/ and benches/bootsw_stress.sp and copies doc/sizing.md and doc/array_*, which signoff holds equal to build/ |
| `make test` | runs the tests under tests/ |
| `make check-bootsw` | after `make build`, holds the on-resistance of the extracted pecdac8_bootsw against the schematic's main switch at the same boost ratio and measures the cell's hold current from VDD with EN and PD low; writes doc/bootsw.md, with the cell's rows from build/signoff/pecdac8 when that run judged this layout |
| `make check-sizing` | after `make build`, holds the sizing against ngspice runs of its own: the tau of the sized MSB path against a transient of the extracted array with every sized inverter at ss_cold (20 %), and the settling of VTOPP - VTOPN on both MSB edges within ln(2^9) target taus; each bit net's load against an AC run of the extracted array (1 %); the switch's on-resistance against DC operating points of the extracted cell (25 %); and kT/C against integrated .noise of the tracking pair (20 %). Writes doc/sizing_checks.md. A failure listed as a crosscheck: row of signoff/pending is printed as a miss and passes |
| `make rc-study` | after `make build`, extracts pecdac8_array once more with wiring resistance and runs the MSB steps on both extractions; writes doc/sizing_rc.json, which doc/sizing.md reports. It takes about 8 minutes and is not part of CI |
| `make check-ring` | after `make build`, reads build/layout/pecdac8_array.gds with KLayout and fails unless every site of the dummy ring and of the middle column holds a MIM unit with both plates on the guard ring's net, and the p+ tap guard ring is one closed loop around every unit |
| `make signoff` | runs `signoff run signoff/pecdac8.toml` |

`pecdac --help` lists the commands behind these targets. A user error (a garbled file, a missing key, tool or kit) ends a command with one line and exit status 2. So does an input that is older than a file it was made from, such as a characterisation older than the design file or an extraction older than its layout: the line names both files, and the stage that made the input must run again.

## Sign-off

The project relies on `signoff`, the sign-off tool installed on the design machines, to judge every layout and the specification: DRC, LVS, extraction, the benches over corners and mismatch, the locked limits and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in signoff/pending, each with its reason, and is not signed off.

The specification is signoff/pecdac8.limits.toml, a locked copy that is never edited here. signoff/pecdac8.toml includes it and adds the cells, benches and the project's own rows.

## Layout of the repository

| Path | Holds |
|---|---|
| src/pecdac/ | the package: runner, relations, device tables, netlist and layout generators, benches |
| src/pecdac/templates/ | Jinja2 templates of decks, netlists and Magic Tcl |
| design/ | design files |
| netlist/ | generated schematic netlists, committed with their generator |
| benches/ | signoff benches |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | reports and the design review table |
| tests/ | pytest; tests/cases/ for own inputs, tests/fixtures/ for files from elsewhere |

# pecdac8_array

pecdac8_array holds both capacitor arrays of pecdac8: 256 cap_mim_m3_1 units a side, 128, 64, 32, 16, 8, 4, 2 and 1 for bits 7 to 0 and one dummy LSB, in one grid of 16 rows by 32 columns. The P side fills the left half and the N side the mirror-image right half. A dummy column stands between the halves, and one ring of dummies runs around the whole grid, so the cell has 18 × 35 sites. Every dummy has both plates on VSS. A closed p+ tap ring on met1, also on VSS, surrounds the array. The unit is the 2 × 2 um generator unit that the sizing chose (doc/sizing.md), at a pitch of 5.12 × 3.75 um, and the cell measures about 0.0142 mm².

`pecdac array` draws the cell in Magic from generated Tcl and renders its schematic from the same placement table. Both read the design file's [array] section and build/sizing.json.

## Ports

| Port | Layer | Description |
|---|---|---|
| vtopp, vtopn | met5 | top plates of the P and N arrays, at the bottom edge under each half's spine |
| bp7 … bp0, bpd | met2 | bottom plates of the P side's bits and its dummy LSB, along the bottom edge in bit order from the left |
| bn7 … bn0, bnd | met2 | the same for the N side, in mirrored order |
| vss | met1 | the guard ring, the dummies and the y-gap shields |

## Placement

Each bit's units stand in point-symmetric pairs about its half's centre, so bits 7 to 1 have their centroid exactly at the centre in x and in y. Pairs are taken in order of distance from the centre, and each goes to the bit that is furthest behind its share. Among pairs at one distance a bit takes the one that keeps its x² − y² and xy sums nearest zero, so a gradient along either axis or the diagonal loads each bit alike. Bit 0 and the dummy LSB have one unit each and an even grid has no centre site. They sit on one diagonal of the four centre sites and bit 1 on the other, so each is half a pitch off the centre and the two together are centred. No column of a half holds more than five bit nets.

## Pitch

The pitch is measured, not assumed. `pecdac pitch` draws a study array of the same generator on a 2 × 2 half (4 × 7 sites with the ring, the middle column, tabs, tracks, bridges, shields, buses, stubs and straps) and runs Magic's full-rule DRC over each axis with the other one loose. The least clean pitch is 5.120 × 3.745 um (doc/array_pitch.md). In x it is set by met4.2 between a unit's top-plate stub and its left neighbour's bottom-plate strap, and in y by capm.11 between a tab and the capm of the unit below. The study array at that pitch is the cell pecdac8_pitch, which signoff's drc, lvs and pex also judge. `pecdac array` refuses a design pitch under the measured one.

## Routing

- **Bottom plates.** Each unit's met3 plate has a tab along its lower edge with a via2 0.1 um outside the capm (capm.8). The via lands on a met2 track under the plate, one track for each net of the column, which runs down the column to the net's met3 bus below the guard ring. Track positions are given column by column, and the nets with the fewest units, whose tracks are longest for each unit, take the positions nearest the middle of the plate. Each net's pin drops from its bus to the bottom edge.
- **Y-gap shields.** Between two rows of plates the top plates' fringe reaches the tracks. Every track dives to a met1 bridge under each y-gap it crosses, and a VSS met2 strip covers the y-gap above the bridges. A VSS met2 line on the outer track position of each column joins the strips to the ring's pads.
- **Top plates.** The generator's top contact reaches left on met4 to a via4 in the x-gap, where no track runs. Each active row of a half is one met5 strap, and a met5 spine over the half's outer ring column joins the rows. Nothing of the top plate crosses the middle column. Dummies carry the same met4 stub without the via4, so every active unit has the same neighbours.
- **Dummies.** A met4 tie joins each dummy's top contact to its bottom-plate strap. Its tab's via2 drops through a via1 to met1, which runs to the guard ring.

## Results

| Figure | Value | Run |
|---|---|---|
| least clean pitch | 5.120 × 3.745 um | `pecdac pitch`, doc/array_pitch.md |
| largest deviation from the binary ratio, both sides | −0.022 units (bp7) | ngspice run weights_pecdac8_array_tt on the extracted cell, doc/array_weights.md |
| ngspice against the hand count 2^k × (unit + fringe of one unit) | within 0.46 % | the same run |
| coupling of a bottom net to the other side's top plate | 0.055 fF at most (bp7 to vtopn) | the same run |
| ring check | every ring and middle-column site a unit on VSS, tap ring closed | `make check-ring` |

The first drawing ran one met4 strap down each column over the top contacts and gave a deviation of −0.19 units on each side's MSB, about −0.37 LSB of DNL at mid code before any mismatch. doc/design_review.rst gives the case and the fix.

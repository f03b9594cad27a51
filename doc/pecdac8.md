# pecdac8

pecdac8 is a differential 8-bit charge-redistribution DAC for a 2 MS/s SAR converter running from 1.2 V. It samples VINP and VINN on the top plates of two binary-weighted arrays of cap_mim_m3_1 units and then steps the bottom plates between VREFP and VREFN under control of the SAR logic outside the block. The top plates, VTOPP and VTOPN, go straight to the comparator. One LSB is 2·VDD/256 of VTOPP − VTOPN. The block is drawn whole from four cells: the boost switch pecdac8_bootsw, the capacitor array pecdac8_array, the bottom-plate inverters with their code drivers in pecdac8_drive, and the PD gating pecdac8_ctrl.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground; VSS is the substrate |
| VREFP, VREFN | reference | bottom-plate references |
| VCM | reference | top-plate reset level, VDD/2 |
| VINP, VINN | input | differential input, each 0 V to VDD, common mode within VCM ± VDD/4 |
| VTOPP, VTOPN | output | top plates, to the comparator |
| SAMPLE | input | high to track the input onto the top plates |
| RESET | input | high to connect the top plates to VCM |
| PD | input | high for power-down; overrides SAMPLE and RESET |
| B[7:0] | input | P-side code; 1 puts the bit's bottom plate at VREFP |

## Operation

A conversion takes 500 ns. RESET is high for 15 ns and brings both top plates to VCM. SAMPLE is then high for 85 ns while the bottom plates sit at mid code (bit 7 high on the P side). After SAMPLE falls the SAR logic steps the code once every 50 ns, and the DAC settles in the first 20 ns of each bit period. Between bursts PD is high, every top-plate switch is open and only device leakage flows, which the specification bounds at tt alone (row pd_leakage). When PD falls, RESET is held high until the top plates reach VCM, before the first sample.

The code timing is part of the interface, because each boosted gate sits up to VDD above its input:

- B must be at mid code no later than the rising edge of RESET and must stay there until SAMPLE has fallen. A code that returns to mid only with SAMPLE pushes a top plate to the far rail after the reset, under a sampling gate at VIN + k·VDD. At ff_hot that is 1.26 V + 0.922 × 1.26 V = 2.42 V over a plate at 0 V (k from the row bootsw_boost).
- B must return to mid code before PD rises and stay there through the reset that follows PD falling. A code held through power-down steps a leaked top plate to about −VDD/2 at wake, and the reset gate at VCM + k·VDD then stands 2.42 V above it at ff_hot.
- The first bottom-plate step after a sample may start no earlier than 2 ns after the boost cells' EN falls through VDD/2. That is the limit of the row bootsw_turnoff, which the extracted cell meets with 1.35 ns at worst (ss_hot, IN at 0). The row's bench drives each cell's EN straight from its SAMPLE source, with no gating cell, and in it a bit-6 step (0.8 pF of the 3.2 pF plate, stepped by VDD) that starts 2 ns after the edge leaves the held plate within 0.0002 LSB of the same step made 20 ns later, at every corner (figure step_error_lsb). The cell as first drawn left up to 20.5 LSB there at ss_cold. In the block, SAMPLE reaches the sampling cells' EN through pecdac8_ctrl (The PD gating), which delays EN behind the SAMPLE pin. A step 2 ns after SAMPLE falls at the pin therefore fails at ss_cold and leaves several tenths of an LSB on the held plates. No run of the extracted block has measured the gap at the pin yet, so this page gives none.

Control inputs are full-swing VDD logic with edges of at most 1 ns. SAMPLE and RESET are never high together.

## The boost switch

pecdac8_bootsw is a gate-boosted nfet_01v8_lvt (2 um by 0.35 um) with its own 20 × 20 um MIM boost capacitor. Four of them serve the block: one sampling switch per side, with VINP or VINN as input, and one reset switch per side, with VCM as input.

| Port | Direction | Description |
|---|---|---|
| in | input | VINP, VINN or VCM |
| out | output | the top plate |
| en | input | SAMPLE or RESET |
| pd | input | PD; high forces the switch off and charges the boost capacitor |
| vdd, vss | supply | |

The boost capacitor CB sits between Q (top plate) and P (bottom plate). While the switch is off, MCH charges Q to VDD, MB0 holds P at VSS and the gate G is pulled to VSS through the cascode MGR and MGD. While it is on, MXE ties the gate X of the transfer pfet MT to P, MT passes Q to G, and MBIN lets P follow IN, so that G rides at IN + k·VDD. MXG keeps X at P once G is up, and MGR's gate at VDD keeps the pulldown's own node Y, pulled to VDD by MGU, from seeing the boosted gate.

Three control signals order these moves. ENN is the complement of EN, ENI = NOR(ENN, PD) and ENB = NAND(EN, ENI):

- When EN falls, ENB rises one gate later and starts the pulldown of G and P together, so G follows P down through MT and CB before MGR has to hold it off. ENI falls one gate after that and lets MXP lift X, which turns MT off.
- When EN rises, or PD falls with EN high, ENI rises first and ties X to P while MB0 still holds P at VSS. ENB falls one gate later and releases G. In the other order G climbs to VDD minus a threshold through MGR, P creeps up through MBIN before X is low, and MT stays nearly off. A schematic trial with that order took 16.5 ns to wake at ss_cold.

| Device | Type | W/L (um) | Why this size and flavour |
|---|---|---|---|
| ms | nfet_01v8_lvt | 2 / 0.35 | main switch, 2.8 kOhm at ss_hot with IN at VDD |
| mbin | nfet_01v8_lvt | 2 / 0.35 | drives P to IN; sets how fast P rises at wake |
| mt | pfet_01v8 | 5 / 0.18 | transfer pfet; VDD across it in power-down, so standard threshold at 0.18 um |
| mch | pfet_01v8 | 0.84 / 0.35 | recharges Q while G is low |
| mgr | nfet_01v8 | 3 / 0.35 | cascode of the gate pulldown, gate at VDD |
| mgd, mb0 | nfet_01v8 | 2 / 0.15, 4 / 0.15 | pull G (through MGR) and P to VSS; MB0 the stronger, so that G follows P down |
| mgu | pfet_01v8 | 5 / 0.18 | lifts Y at turn-on and wake |
| mxe, mxg | nfet_01v8_lvt | 1 / 0.15, 0.42 / 1 | tie X to P; MXG only holds, so it is long |
| mxp | pfet_01v8 | 1 / 0.15 | lifts X to turn MT off |
| mop, mdp | pfet_01v8 | 6 / 0.18 | NOR pull-up; VDD across it while the switch is off, so standard threshold at 0.18 um |
| NOR pull-down, NAND, inverter | pfet_01v8, pfet_01v8_lvt, nfet_01v8 | 0.5 to 4 wide | the logic above |

In the wiring channel the VSS track runs between the IN and OUT tracks. With IN and OUT side by side the extracted coupling from IN to OUT was 4.9 fF, and the sizing's droop estimate at ff_hot was 0.60 LSB, nearly all of it the feedthrough of a full-scale input move over the hold. With VSS between them the coupling is 0.7 fF and the estimate 0.11 LSB (doc/sizing.md).

The row acquire reads the held plates 20 ns after SAMPLE falls, so its figure holds the charge injection and the turn-off (0.041 LSB at worst, ss_hot). The same bench samples a third time with both inputs ramping at the slope of a full-scale 1 MHz sine (3.8 mV/ns per side at 1.2 V) through the fall of SAMPLE. There the held difference lags the input at the edge by 2.6 ns (ff_cold) to 7.0 ns (ss_hot), which is −2.1 to −5.6 LSB (figures ramp_delay_ns and ramp_lsb, reported only). That is the tracking time constant of switch and plate less the turn-off delay. A fixed delay only moves the sampling instant, and the part of it that changes with the input belongs to the sizing of the switch.

A pfet that holds VDD across its channel in power-down, or while the switch is off with PD low, is a standard pfet_01v8 at L = 0.18 um. At 0.15 um that device leaks 76 pA/um at tt, and an lvt pfet at 0.35 um leaks 2.4 nA/um, which made the first drawing of the cell draw 2.55 nA in power-down. The NOR pull-up MOP was such an lvt pfet. With EN and PD low, as through each conversion, it held about half of VDD across it and the extracted cell drew 1564 nA from VDD at ff_hot and 2.86 nA at tt (hold bench of `pecdac check-bootsw`, runs bootsw_ff_hot_hold and bootsw_tt_hold on that extraction). As a standard pfet the cell draws 7.0 nA at ff_hot, of which MOP, MGU and MT (through MCH) take about 1.9 nA each and MXE with MXG (through MXP) 0.9 nA, and the wake at ss_cold grows from 3.98 ns to 4.64 ns (row bootsw_wake). The lvt pfet in the NAND, MAP, never holds VDD across it, so it keeps its drive. doc/bootsw.md gives the rows that signoff judges on the extracted cell at every corner, the on-resistance of the extracted cell against the schematic's, and the hold current at every corner.

## The capacitor array

pecdac8_array holds both arrays in one common-centroid grid of 16 × 32 generator units at 5.12 × 3.75 um, with a dummy column between the halves, a dummy ring around the grid and a closed p+ tap ring on VSS (doc/array.md). Its extracted bit weights lie within 0.022 units of the binary ratio on both sides (doc/array_weights.md, ngspice run weights_pecdac8_array_tt).

## The bottom-plate inverters and code drivers

pecdac8_drive holds one inverter for every bit and side between VREFP and VREFN, each under its bit's pin at the bottom edge of the array, so that its output rises on met3 straight into the pin. Bit 7 sits at the outer edge of each half and bit 0 next to the dummy LSB, whose pins the cell ties to VREFN. Under each inverter is its driver, and under the N side's drivers a smaller inverter that takes the complement of B. The P plate therefore goes to VREFP for B = 1 and the N plate for B = 0, through two and three stages. The code lines B[7:0] run on met4 along the outer edge of the cell.

Each row keeps its pfets in one n-well inside an n-tap ring on VDD. A met2 channel under the pfets carries VDD, VREFP, VREFN and VSS and joins the two drains on met1, and a p+ tap ring on VSS closes round all three rows. The reference rails are 0.8 um wide. The bottom-plate inverters' widths come from the settling relation on the extracted array (doc/sizing.md). Each driver drives the gates of the stage after it at a fan-out of 4 with pfets twice the width of their nfets, from 3.12/1.56 um for bit 7 down to the least width of 0.42 um for bits 2 to 0.

The cell adds wiring to each bit net beyond the array's own, 10 fF on bp7 (557.5 fF against 547.7 fF in the array alone) and 4.7 fF on bp0 (35.8 fF against 31.1 fF), counted from the extracted pecdac8 and pecdac8_array of `signoff extract`. The sizing takes its loads from the array alone. `pecdac check-sizing` scales each bit's time constant by the wiring that the block adds to the larger of its two nets and holds it against the settling bound of 3.21 ns (doc/sizing_checks.md). The 4.7 fF lengthens bit 0's, the bit with the smallest load, from 2.26 ns to 2.48 ns at ss_cold, past the 2.29 ns that the margin of 1.4 aims at.

## The PD gating

pecdac8_ctrl gives the four boost cells their enables and power-down. SEN is SAMPLE AND NOT PD and REN is RESET AND NOT PD, each a NAND and an inverter, and PD reaches the cells' pd inputs through two inverters. With PD high both enables are low and every cell sees PD, whatever SAMPLE and RESET do. The stages are sized at the same fan-out of 4 from the gates of the boost cells, 9.5 um on each cell's EN and 7 um on its PD.

| Stage | Drives | pfet (um) | nfet (um) |
|---|---|---|---|
| PD inverter | PD driver and both NANDs | 1.72 | 0.86 |
| PD driver | PD of four cells | 4.67 | 2.34 |
| NAND | its inverter | 0.80 | 0.84 each, in series |
| EN inverter | EN of two cells | 3.17 | 1.59 |

All devices of both cells are standard-threshold nfet_01v8 and pfet_01v8 at L = 0.15 um.

## Floorplan

The array lies in the middle with pecdac8_drive under it. The four boost cells stand above the array in two rows, the sampling cells over the reset cells, with the P cells mirrored so that the pins of both sides face a wiring gap of ten met3 lines between them. That gap sits where the top row's met5 straps of the two halves end, and each top plate drops on met5 from the gap onto its half's strap. pecdac8_ctrl sits above the N sampling cell with its pins on the gap. VDD and VSS run on met4 across the top of the array and down its sides on the drive cell's end straps. Every port is labelled on metal in the top cell: the inputs and controls at the top of their lines in the gap, the top plates on their met5 drops, VREFP and VREFN at the left end of their rails, and B[7:0] at the left end of the code lines.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| pecdac8 | 186.69 × 238.95 | 44610 |
| pecdac8_array | 180.39 × 78.88 | 14229 |
| pecdac8_drive | 186.39 × 71.55 | 13336 |
| pecdac8_bootsw (each of four) | 73.125 × 30.10 | 2201.1 |
| pecdac8_ctrl | 35.26 × 15.83 | 558.17 |

The areas are the lvs figures of `signoff run signoff/pecdac8.toml`, and the block's lies within the stretch row's 0.05 mm2. Extracted, each top plate carries 26 fF of wiring from the block over what the array alone holds (364.7 fF against 338.7 fF in the nets of pecdac8 and pecdac8_array), within the 50 fF allowance that the sizing reserves for it.

## First conversion

`pecdac check-conversion` runs one conversion of the extracted block at tt: a wake from power-down with RESET high, RESET, SAMPLE of a +0.5 LSB input and eight bit trials of 50 ns with the codes of an ideal SAR (doc/conversion.md, run conversion_tt). Both plates and their difference are held against the charge redistribution of the block's extracted capacitances, which attenuate a bottom-plate step to 0.961 of the binary ratio on the P side and 0.962 on the N side. Every trial lies within 0.021 LSB of that ideal in VTOPP − VTOPN and within 0.108 LSB on each plate. Both plates sit about 0.1 LSB low from the fall of SAMPLE onwards, which cancels in the difference. Against the binary ratio with no parasitic, trial 2 lies 2.25 LSB off, which is the plates' attenuation alone.

# pecdac8

pecdac8 is a differential 8-bit charge-redistribution DAC for a 2 MS/s SAR converter running from 1.2 V. It samples VINP and VINN on the top plates of two binary-weighted arrays of cap_mim_m3_1 units and then steps the bottom plates between VREFP and VREFN under control of the SAR logic outside the block. The top plates, VTOPP and VTOPN, go straight to the comparator. One LSB is 2·VDD/256 of VTOPP − VTOPN. Only the boost switch, pecdac8_bootsw, is drawn so far.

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

A conversion takes 500 ns. RESET is high for 15 ns and brings both top plates to VCM. SAMPLE is then high for 85 ns while the bottom plates sit at mid code (bit 7 high on the P side). After SAMPLE falls the SAR logic steps the code once every 50 ns, and the DAC settles in the first 20 ns of each bit period. Between bursts PD is high, every top-plate switch is open and no static current flows. When PD falls, RESET is held high until the top plates reach VCM, before the first sample.

The code timing is part of the interface, because each boosted gate sits up to VDD above its input:

- B must be at mid code no later than the rising edge of RESET and must stay there until SAMPLE has fallen. A code that returns to mid only with SAMPLE pushes a top plate to the far rail after the reset, and the sampling switch then sees 2.14 V between gate and drain at ff_hot (doc/bootsw.md, case "samples VDD, output from 0 V").
- B must return to mid code before PD rises and stay there through the reset that follows PD falling. A code held through power-down steps a leaked top plate below ground at wake, and the reset switch then sees 2.00 V at ff_hot (doc/bootsw.md, case "input VCM, output from -VDD/2").

Control inputs are full-swing VDD logic with edges of at most 1 ns. SAMPLE and RESET are never high together.

## The boost switch

pecdac8_bootsw is a gate-boosted nfet_01v8_lvt (2 um by 0.35 um) with its own 16 × 16 um MIM boost capacitor. Four of them serve the block: one sampling switch per side, with VINP or VINN as input, and one reset switch per side, with VCM as input.

| Port | Direction | Description |
|---|---|---|
| in | input | VINP, VINN or VCM |
| out | output | the top plate |
| en | input | SAMPLE or RESET |
| pd | input | PD; high forces the switch off and charges the boost capacitor |
| vdd, vss | supply | |

While EN is high and PD low, the gate follows IN + k·VDD. The extracted cell gives k from 0.915 (ff_hot) to 0.937 (ss_cold) and an on-resistance of 2.83 kOhm at ss_hot with IN at VDD (doc/bootsw.md, from `make check-bootsw`).

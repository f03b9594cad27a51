# Small design file for the sizing and characterisation tests, read with the
# hand-made tables under tests/cases/char. Figures are chosen for hand sums,
# not for pecdac8.
block = "pecdac8"

[bootsw]
# As drawn in the tables' bootsw.json; the gating is sized on its gates
switch_w = 2.0
switch_l = 0.35
boost_side = 20.0
bottom_w = 2.0
transfer_w = 5.0

[characterise]
levels = 3
gate_l = 0.35
nvt_l = 0.5
inverter_l = 0.15
inverter_wp = 4.0
inverter_wn = 0.42
inverter_units = 32
mismatch_samples = 40
mismatch_seed = 1

[sizing]
bits = 8
unit_sides = [2.0, 3.0]
settle_window_ns = 20
sample_ns = 85
wake_ns = 100
hold_ns = 500
margin = 2.0
top_wiring_ff = 20         # with two 4 fF switch cells, 28 fF on each top plate
settle_residue_lsb = 0.05
boost_ratio = 0.9
min_width = 0.42
width_step = 0.01
mismatch_3sigma_lsb = 0.25
noise_lsb = 0.05
droop_lsb = 0.25
driver_fanout = 4
driver_ratio = 2

* array2: a hand-written 2-bit array in the form of an extracted pecdac8_array,
* 2 + 1 + 1 units a side and 0.8 fF of fringe from each unit's bottom net to its top plate
.subckt array2 vtopp vtopn bp1 bp0 bpd
+ bn1 bn0 bnd vss
X0 vtopp bp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 vtopp bp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 vtopp bp0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 vtopp bpd sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 vtopn bn1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 vtopn bn1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 vtopn bn0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 vtopn bnd sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 bp1 vtopp 1.6e-15
Cw1 vtopp bp0 8e-16
Cw2 bpd vtopp 0.8f
Cw3 bn1 vtopn 1.6e-15
Cw4 bn0 vtopn 8e-16
Cw5 bnd vtopn 8e-16
Cw6 bp1 bp0 2e-15
Cw7 bp0 bpd 7e-16
Cw8 bn1 bn0 2e-15
Cw9 bn0 bnd 7e-16
Cw10 bp1 vss 3e-15
Cw11 bn1 vss 3e-15
Cw12 bp0 bn1 1e-17
Cw13 bn0 vtopp 2e-18
Cw14 vss vtopp 2.8e-15
Cw15 vss vtopn 3e-15
.ends array2

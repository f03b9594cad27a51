* Stand-in for pecdac8_bootsw in the cross-check tests with set figures: they read only its gate net g
.subckt pecdac8_bootsw in out en pd vdd vss
xms out g in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends pecdac8_bootsw

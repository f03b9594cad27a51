* Stub with the ports of pecdac8_bootsw under another name, so that the deck finds no cell
.subckt pecdac8_other in out en pd vdd vss
rload vdd vss 1g
.ends pecdac8_other

* Stub pecdac8_bootsw: an ideal switch with a set offset and a set kick into OUT for cells whose input is above 0.9 VDD
.subckt pecdac8_bootsw in out en pd vdd vss

* SWITCH
* While EN is high OUT settles through 100 Ohm to IN, plus the offset in a cell
* whose input is above 0.9 VDD; it holds otherwise.
voffset offset vss pwl({{ offset }})
bswitch vss out i = v(en) > v(vdd)/2 ? (v(in) + (v(in) > 0.9*v(vdd) ? v(offset) : 0) - v(out))/100 : 0

* KICK
* The same cells take a current into OUT, 1 mA for each volt of KICK.
vkick kick vss pwl({{ kick }})
bkick vss out i = v(in) > 0.9*v(vdd) ? v(kick)*1m : 0
.ends pecdac8_bootsw

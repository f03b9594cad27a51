* Stub pecdac8_bootsw for the generated stress deck: NA and NC rise to set levels in one chosen instance each, NE follows IN
.subckt pecdac8_bootsw in out en pd vdd vss

* WINDOW
* The levels stand from 60 to 70 ns, while each instance still has its own
* pair of IN and OUT levels.
vwindow window vss pwl(0 0 60n 0 60.001n 1 70n 1 70.001n 0)

* INNER NETS
bna na vss v = ({{ ma.when }}) ? {{ ma.level }}*v(window) : 0
bnb nb vss v = 0
bnc nc vss v = ({{ mb.when }}) ? {{ mb.level }}*v(window) : 0
bnd nd vss v = 0
bne ne vss v = v(in)
.ends pecdac8_bootsw

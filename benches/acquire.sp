* pecdac8 acquisition: 15 ns of RESET then 85 ns of SAMPLE into the array load, +FS, -FS and a full-scale 1 MHz slope

* SUPPLIES AND INPUTS
* The third conversion samples a ramp of 2*pi*1 MHz*VDD/2 per side, the
* steepest slope of a full-scale 1 MHz sine, through the fall of SAMPLE.
.param cload=3.2p
.param slope={2*3.14159265*1e6*vdd/2}
.param ramp_from={vdd/2 - slope*51.5n}
.param ramp_to={vdd/2 + slope*28.5n}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vinp inp 0 pwl(0 {vdd} 160n {vdd} 161n 0 310n 0 311n {ramp_from} 380n {ramp_from} 460n {ramp_to})
vinn inn 0 pwl(0 0 160n 0 161n {vdd} 310n {vdd} 311n {vdd - ramp_from} 380n {vdd - ramp_from} 460n {vdd - ramp_to})

* STIMULUS
* PD high first so the boost capacitors start charged; each top plate starts at
* the rail opposite to the input it samples next.
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vreset reset 0 pwl(0 0 30n 0 31n {vdd} 45n {vdd} 46n 0 180n 0 181n {vdd} 195n {vdd} 196n 0
+ 330n 0 331n {vdd} 345n {vdd} 346n 0)
vsample sample 0 pwl(0 0 46n 0 47n {vdd} 131n {vdd} 132n 0 196n 0 197n {vdd} 281n {vdd} 282n 0
+ 346n 0 347n {vdd} 431n {vdd} 432n 0)

* CIRCUIT
xresetp vcm topp reset pd vdd vss pecdac8_bootsw
xresetn vcm topn reset pd vdd vss pecdac8_bootsw
xsamplep inp topp sample pd vdd vss pecdac8_bootsw
xsamplen inn topn sample pd vdd vss pecdac8_bootsw
cp topp 0 {cload}
cn topn 0 {cload}
.ic v(topp)=0 v(topn)={vdd}

.tran 50p 460n

.control
run

* MEASURE
* Each figure compares the held top plates 20 ns after SAMPLE falls with the
* input at the 50% point of that fall.
meas tran supply find v(vdd) at=1n
let lsb = 2*supply/256
let slope = 2*3.14159265*1e6*supply/2
let top = v(topp) - v(topn)
let input = v(inp) - v(inn)
meas tran top_plus find top at=151.5n
meas tran in_plus find input at=131.5n
meas tran top_minus find top at=301.5n
meas tran in_minus find input at=281.5n
meas tran top_ramp find top at=451.5n
meas tran in_ramp find input at=431.5n
let plus_fs_lsb = (top_plus - in_plus)/lsb
let minus_fs_lsb = (top_minus - in_minus)/lsb
let ramp_lsb = (top_ramp - in_ramp)/lsb
let ramp_delay_ns = -(top_ramp - in_ramp)/(2*slope)*1e9
let error_lsb = (abs(plus_fs_lsb) + abs(minus_fs_lsb) + abs(abs(plus_fs_lsb) - abs(minus_fs_lsb)))/2
print plus_fs_lsb
print minus_fs_lsb
print ramp_lsb
print ramp_delay_ns
print error_lsb
.endc
.end

* pecdac8 acquisition: 15 ns of RESET then 85 ns of SAMPLE into the array load, +FS then -FS

* SUPPLIES AND INPUTS
.param cload=3.2p
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vinp inp 0 pwl(0 {vdd} 150n {vdd} 151n 0)
vinn inn 0 pwl(0 0 150n 0 151n {vdd})

* STIMULUS
* PD high first so the boost capacitors start charged; each top plate starts at
* the rail opposite to the input it samples next.
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vreset reset 0 pwl(0 0 30n 0 31n {vdd} 45n {vdd} 46n 0 180n 0 181n {vdd} 195n {vdd} 196n 0)
vsample sample 0 pwl(0 0 46n 0 47n {vdd} 131n {vdd} 132n 0 196n 0 197n {vdd} 281n {vdd} 282n 0)

* CIRCUIT
xresetp vcm topp reset pd vdd vss pecdac8_bootsw
xresetn vcm topn reset pd vdd vss pecdac8_bootsw
xsamplep inp topp sample pd vdd vss pecdac8_bootsw
xsamplen inn topn sample pd vdd vss pecdac8_bootsw
cp topp 0 {cload}
cn topn 0 {cload}
.ic v(topp)=0 v(topn)={vdd}

.tran 50p 300n

.control
run

* MEASURE
let lsb = 2*vdd/256
let error = ((v(topp) - v(topn)) - (v(inp) - v(inn)))/lsb
meas tran plus_fs find error at=131n
meas tran minus_fs find error at=281n
let error_lsb = max(abs(plus_fs), abs(minus_fs))
print error_lsb
.endc
.end

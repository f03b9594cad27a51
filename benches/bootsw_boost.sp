* pecdac8_bootsw boost ratio: least (V(G) - V(IN))/VDD while enabled, inputs at 0, VDD/2 and VDD

* SUPPLIES AND INPUTS
.param cload=3.2p
vdd vdd 0 {vdd}
vss vss 0 0
vin0 in0 0 0
vin1 in1 0 {vdd/2}
vin2 in2 0 {vdd}

* STIMULUS
* PD high first so the boost capacitors start charged, then one 85 ns SAMPLE.
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vsample sample 0 pwl(0 0 30n 0 31n {vdd} 115n {vdd} 116n 0)

* CIRCUIT
* Each top plate starts at VCM, as the reset leaves it.
xdut0 in0 top0 sample pd vdd vss pecdac8_bootsw
xdut1 in1 top1 sample pd vdd vss pecdac8_bootsw
xdut2 in2 top2 sample pd vdd vss pecdac8_bootsw
c0 top0 0 {cload}
c1 top1 0 {cload}
c2 top2 0 {cload}
.ic v(top0)={vdd/2} v(top1)={vdd/2} v(top2)={vdd/2}

.tran 20p 116n

.control
run

* MEASURE
* From 10 ns after SAMPLE rises to the start of its fall
meas tran supply find v(vdd) at=1n
let boost0 = v(xdut0.g) - v(in0)
let boost1 = v(xdut1.g) - v(in1)
let boost2 = v(xdut2.g) - v(in2)
meas tran least0 min boost0 from=41n to=115n
meas tran least1 min boost1 from=41n to=115n
meas tran least2 min boost2 from=41n to=115n
let k_0 = least0/supply
let k_mid = least1/supply
let k_vdd = least2/supply
let lower = (k_0 + k_mid - abs(k_0 - k_mid))/2
let k_min = (lower + k_vdd - abs(lower - k_vdd))/2
print k_0
print k_mid
print k_vdd
print k_min
.endc
.end

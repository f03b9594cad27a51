* pecdac8_bootsw turn-off: time from SAMPLE falling through VDD/2 until the main switch is off, inputs at 0, VDD/2 and VDD

* SUPPLIES AND INPUTS
.param cload=3.2p
vdd vdd 0 {vdd}
vss vss 0 0
vin0 in0 0 0
vin1 in1 0 {vdd/2}
vin2 in2 0 {vdd}

* STIMULUS
* PD high first so the boost capacitors start charged. SAMPLE falls with the
* slowest edge the interface allows.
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

.tran 10p 140n

.control
run

* MEASURE
* The switch is off once its gate is below the lower channel terminal plus
* 0.2 V; the lower terminal is (a + b - |a - b|)/2.
meas tran t_edge when v(sample)={vdd/2} fall=1
let off0 = v(xdut0.g) - (v(in0) + v(top0) - abs(v(in0) - v(top0)))/2 - 0.2
let off1 = v(xdut1.g) - (v(in1) + v(top1) - abs(v(in1) - v(top1)))/2 - 0.2
let off2 = v(xdut2.g) - (v(in2) + v(top2) - abs(v(in2) - v(top2)))/2 - 0.2
meas tran t_off0 when off0=0 fall=last
meas tran t_off1 when off1=0 fall=last
meas tran t_off2 when off2=0 fall=last
let turnoff_0_ns = (t_off0 - t_edge)*1e9
let turnoff_mid_ns = (t_off1 - t_edge)*1e9
let turnoff_vdd_ns = (t_off2 - t_edge)*1e9
let upper = (turnoff_0_ns + turnoff_mid_ns + abs(turnoff_0_ns - turnoff_mid_ns))/2
let lower = (turnoff_0_ns + turnoff_mid_ns - abs(turnoff_0_ns - turnoff_mid_ns))/2
let turnoff_ns = (upper + turnoff_vdd_ns + abs(upper - turnoff_vdd_ns))/2
let spread_ns = turnoff_ns - (lower + turnoff_vdd_ns - abs(lower - turnoff_vdd_ns))/2
print turnoff_0_ns
print turnoff_mid_ns
print turnoff_vdd_ns
print turnoff_ns
print spread_ns
.endc
.end

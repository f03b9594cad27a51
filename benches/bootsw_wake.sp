* pecdac8_bootsw wake: time from PD falling through VDD/2 until the gate reaches 90 % of VIN + VDD, EN high

* SUPPLIES AND INPUTS
.param cload=3.2p
vdd vdd 0 {vdd}
vss vss 0 0
vin0 in0 0 0
vin1 in1 0 {vdd/2}
vin3 in3 0 {vdd}

* STIMULUS
* EN is high through power-down, as RESET is at wake. PD falls with the
* slowest edge the interface allows.
ven en 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* CIRCUIT
* The reset switch wakes with its top plate at either rail; the sampling
* inputs at the rails start from VCM.
xdut0 in0 top0 en pd vdd vss pecdac8_bootsw
xdut1 in1 top1 en pd vdd vss pecdac8_bootsw
xdut2 in1 top2 en pd vdd vss pecdac8_bootsw
xdut3 in3 top3 en pd vdd vss pecdac8_bootsw
c0 top0 0 {cload}
c1 top1 0 {cload}
c2 top2 0 {cload}
c3 top3 0 {cload}
.ic v(top0)={vdd/2} v(top1)=0 v(top2)={vdd} v(top3)={vdd/2}

.tran 10p 40n

.control
run

* MEASURE
* Each gate is searched from the PD edge, so one that is up during power-down
* fails the run.
meas tran supply find v(vdd) at=1n
meas tran t_edge when v(pd)=0.5*supply fall=1
meas tran t_up0 when v(xdut0.g)=0.9*supply rise=1 td=t_edge
meas tran t_up1 when v(xdut1.g)=0.9*1.5*supply rise=1 td=t_edge
meas tran t_up2 when v(xdut2.g)=0.9*1.5*supply rise=1 td=t_edge
meas tran t_up3 when v(xdut3.g)=0.9*2*supply rise=1 td=t_edge
let wake_0_ns = (t_up0 - t_edge)*1e9
let wake_vcm_low_ns = (t_up1 - t_edge)*1e9
let wake_vcm_high_ns = (t_up2 - t_edge)*1e9
let wake_vdd_ns = (t_up3 - t_edge)*1e9
let upper0 = (wake_0_ns + wake_vcm_low_ns + abs(wake_0_ns - wake_vcm_low_ns))/2
let upper1 = (wake_vcm_high_ns + wake_vdd_ns + abs(wake_vcm_high_ns - wake_vdd_ns))/2
let wake_ns = (upper0 + upper1 + abs(upper0 - upper1))/2
print wake_0_ns
print wake_vcm_low_ns
print wake_vcm_high_ns
print wake_vdd_ns
print wake_ns
.endc
.end

* pecdac8_bootsw turn-off: time from SAMPLE falling through VDD/2 until the main switch is off, inputs at 0, VDD/2 and VDD

* SUPPLIES AND INPUTS
.param cload=3.2p
.param cstep=0.8p
vdd vdd 0 {vdd}
vss vss 0 0
vin0 in0 0 0
vin1 in1 0 {vdd/2}
vin2 in2 0 {vdd}

* STIMULUS
* PD high first so the boost capacitors start charged. SAMPLE falls with the
* slowest edge the interface allows, through VDD/2 at 115.5 ns. A quarter of
* each load is a bottom plate that steps by VDD, as bit 6 does in the first
* trial: 2 ns after that point for the xdut cells, 20 ns after it for xlate.
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vsample sample 0 pwl(0 0 30n 0 31n {vdd} 115n {vdd} 116n 0)
vearly early 0 pwl(0 0 117.5n 0 118n {vdd})
vlate late 0 pwl(0 0 135.5n 0 136n {vdd})

* CIRCUIT
* Each top plate starts at VCM, as the reset leaves it.
xdut0 in0 top0 sample pd vdd vss pecdac8_bootsw
xdut1 in1 top1 sample pd vdd vss pecdac8_bootsw
xdut2 in2 top2 sample pd vdd vss pecdac8_bootsw
xlate0 in0 ref0 sample pd vdd vss pecdac8_bootsw
xlate1 in1 ref1 sample pd vdd vss pecdac8_bootsw
xlate2 in2 ref2 sample pd vdd vss pecdac8_bootsw
c0 top0 0 {cload - cstep}
c1 top1 0 {cload - cstep}
c2 top2 0 {cload - cstep}
cs0 top0 early {cstep}
cs1 top1 early {cstep}
cs2 top2 early {cstep}
cr0 ref0 0 {cload - cstep}
cr1 ref1 0 {cload - cstep}
cr2 ref2 0 {cload - cstep}
crs0 ref0 late {cstep}
crs1 ref1 late {cstep}
crs2 ref2 late {cstep}
.ic v(top0)={vdd/2} v(top1)={vdd/2} v(top2)={vdd/2} v(ref0)={vdd/2} v(ref1)={vdd/2} v(ref2)={vdd/2}

.tran 10p 160n

.control
run

* MEASURE
* The switch is off once its gate is below the lower channel terminal plus
* 0.2 V; the lower terminal is (a + b - |a - b|)/2.
meas tran supply find v(vdd) at=1n
meas tran t_edge when v(sample)=0.5*supply fall=1
let off0 = v(xdut0.g) - (v(in0) + v(top0) - abs(v(in0) - v(top0)))/2 - 0.2
let off1 = v(xdut1.g) - (v(in1) + v(top1) - abs(v(in1) - v(top1)))/2 - 0.2
let off2 = v(xdut2.g) - (v(in2) + v(top2) - abs(v(in2) - v(top2)))/2 - 0.2
meas tran t_off0 when off0=0 cross=last td=t_edge
meas tran t_off1 when off1=0 cross=last td=t_edge
meas tran t_off2 when off2=0 cross=last td=t_edge
let turnoff_0_ns = (t_off0 - t_edge)*1e9
let turnoff_mid_ns = (t_off1 - t_edge)*1e9
let turnoff_vdd_ns = (t_off2 - t_edge)*1e9

* A gate that is on again at the end of the run counts as off only there.
meas tran end0 find off0 at=159n
meas tran end1 find off1 at=159n
meas tran end2 find off2 at=159n
if end0 > 0
  let turnoff_0_ns = (159n - t_edge)*1e9
end
if end1 > 0
  let turnoff_mid_ns = (159n - t_edge)*1e9
end
if end2 > 0
  let turnoff_vdd_ns = (159n - t_edge)*1e9
end
let upper = (turnoff_0_ns + turnoff_mid_ns + abs(turnoff_0_ns - turnoff_mid_ns))/2
let lower = (turnoff_0_ns + turnoff_mid_ns - abs(turnoff_0_ns - turnoff_mid_ns))/2
let turnoff_ns = (upper + turnoff_vdd_ns + abs(upper - turnoff_vdd_ns))/2
let spread_ns = turnoff_ns - (lower + turnoff_vdd_ns - abs(lower - turnoff_vdd_ns))/2

* Held top plate after the early step against the late one, per side, in
* LSB of VTOPP - VTOPN
let lsb = 2*supply/256
let apart0 = v(top0) - v(ref0)
let apart1 = v(top1) - v(ref1)
let apart2 = v(top2) - v(ref2)
meas tran held0 find apart0 at=158n
meas tran held1 find apart1 at=158n
meas tran held2 find apart2 at=158n
let step0 = abs(held0)/lsb
let step1 = abs(held1)/lsb
let step2 = abs(held2)/lsb
let step_upper = (step0 + step1 + abs(step0 - step1))/2
let step_error_lsb = (step_upper + step2 + abs(step_upper - step2))/2
print turnoff_0_ns
print turnoff_mid_ns
print turnoff_vdd_ns
print spread_ns
print step_error_lsb
print turnoff_ns
.endc
.end

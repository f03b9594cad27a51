* pecdac8_bootsw transient: boost ratio and on-resistance with the output held next to the input
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {{ vin }}

* STIMULUS
* PD high first so the boost capacitor starts charged, then one enable pulse.
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
ven en 0 pwl(0 0 30n 0 31n {vdd} {{ 31 + window }}n {vdd} {{ 32 + window }}n 0)

* CIRCUIT
vout out 0 {{ hold }}
xdut in out en pd vdd vss pecdac8_bootsw

.tran 50p {{ 60 + window }}n

.control
run

* MEASURE
* k from 10 ns after EN rises to the end of the window, and the on-resistance
* at the end of the window
let boost = v(xdut.g) - v(in)
meas tran gate_low min boost from=41n to={{ 30 + window }}n
meas tran gate_end find boost at={{ 30 + window }}n
let k_min = gate_low/{{ vdd }}
let k_end = gate_end/{{ vdd }}
print k_min
print k_end
meas tran i_end find i(vout) at={{ 30 + window }}n
let ron = abs({{ hold_delta }}/i_end)
print ron
.endc
.end

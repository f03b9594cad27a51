* pecdac8_bootsw, extracted: boost ratio, start-up and on-resistance at each input level, output held next to the input
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
* PD high first so each boost capacitor starts charged, then one enable pulse.
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
ven en 0 pwl(0 0 30n 0 31n {vdd} {{ 31 + window }}n {vdd} {{ 32 + window }}n 0)

* CIRCUIT
{% for point in points %}
vin{{ loop.index0 }} in{{ loop.index0 }} 0 {{ point.vin }}
vout{{ loop.index0 }} out{{ loop.index0 }} 0 {{ point.hold }}
xdut{{ loop.index0 }} in{{ loop.index0 }} out{{ loop.index0 }} en pd vdd vss pecdac8_bootsw
{% endfor %}

.tran 50p {{ 35 + window }}n

.control
run

* MEASURE
* k from 10 ns after EN rises to the end of the window, the on-resistance at
* the end of the window, and the start-up from the EN edge until the boost
* first reaches 90 % of its final value.
meas tran t_enable when v(en)={{ vdd / 2 }} rise=1
{% for point in points %}
let boost{{ loop.index0 }} = v(xdut{{ loop.index0 }}.g) - v(in{{ loop.index0 }})
meas tran low{{ loop.index0 }} min boost{{ loop.index0 }} from=41n to={{ 30 + window }}n
meas tran end{{ loop.index0 }} find boost{{ loop.index0 }} at={{ 30 + window }}n
meas tran current{{ loop.index0 }} find i(vout{{ loop.index0 }}) at={{ 30 + window }}n
let k_min{{ loop.index0 }} = low{{ loop.index0 }}/{{ vdd }}
let k_end{{ loop.index0 }} = end{{ loop.index0 }}/{{ vdd }}
let ron{{ loop.index0 }} = abs({{ point.hold - point.vin }}/current{{ loop.index0 }})
let target{{ loop.index0 }} = 0.9*end{{ loop.index0 }}
meas tran t_up{{ loop.index0 }} when boost{{ loop.index0 }}=target{{ loop.index0 }} rise=1 td=t_enable
let startup_ns{{ loop.index0 }} = (t_up{{ loop.index0 }} - t_enable)*1e9
print k_min{{ loop.index0 }}
print k_end{{ loop.index0 }}
print ron{{ loop.index0 }}
print startup_ns{{ loop.index0 }}
{% endfor %}
.endc
.end

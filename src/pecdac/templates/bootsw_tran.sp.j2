* pecdac8_bootsw transient: boost ratio, terminal voltages and on-resistance
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vin in 0 {{ vin }}

* STIMULUS
* PD high first so the boost capacitor starts charged, then one enable pulse.
{% if power_down %}
vpd pd 0 {vdd}
{% else %}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
{% endif %}
ven en 0 pwl(0 0 30n 0 31n {vdd} {{ 31 + window }}n {vdd} {{ 32 + window }}n 0)

* LOAD
{% if hold %}
vout out 0 {{ hold }}
{% else %}
cload out 0 {{ cload }}
.ic v(out)={{ out_start }}
{% endif %}
vss vss 0 0
xdut in out en pd vdd vss pecdac8_bootsw

.tran 50p {{ 60 + window }}n

.control
run

* MEASURE
let boost = v(xdut.g) - v(in)
meas tran gate_low min boost from=41n to={{ 30 + window }}n
meas tran gate_end find boost at={{ 30 + window }}n
meas tran gate_peak max v(xdut.g)
let k_min = gate_low/{{ vdd }}
let k_end = gate_end/{{ vdd }}
print k_min
print k_end
{% if hold %}
meas tran i_end find i(vout) at={{ 30 + window }}n
let ron = abs({{ hold_delta }}/i_end)
print ron
{% else %}
meas tran out_end find v(out) at={{ 30 + window }}n
{% endif %}
{% for name, a, b in pairs %}
let {{ name }} = v({{ a }}) - v({{ b }})
meas tran {{ name }}_hi max {{ name }}
meas tran {{ name }}_lo min {{ name }}
{% endfor %}
.endc
.end

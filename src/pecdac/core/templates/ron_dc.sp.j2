* Main switch of pecdac8_bootsw alone, gate held at vin + k*vdd
{% if library %}
.lib "{{ library }}" {{ section }}
{% else %}
{{ models }}
{% endif %}
.temp {{ temp }}
.param vdd={{ vdd }} vin=0 k=1 delta=0

* CIRCUIT
vin a 0 {vin}
vg g 0 {vin + k*vdd}
vb b 0 {vin + delta}
xsw a g b 0 sky130_fd_pr__{{ model }} w={{ w }} l={{ l }}

.control
* MEASURE
{% for point in points %}
alterparam vin={{ point.vin }}
alterparam k={{ point.k }}
alterparam delta={{ point.delta }}
reset
op
let r{{ loop.index0 }} = abs({{ point.delta }}/i(vb))
print r{{ loop.index0 }}
{% endfor %}
.endc
.end

* pecdac8_bootsw on-resistance at each input level, gate net held at the boost the transient reached
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }} vin=0 k=1 delta=0
.include {{ netlist }}

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpd pd 0 0

* CIRCUIT
vin in 0 {vin}
vout out 0 {vin + delta}
xdut in out en pd vdd vss pecdac8_bootsw

* GATE NET
* The operating point leaves the boost capacitor uncharged, so a bench source
* holds the gate where the transient left it.
vgate xdut.g 0 {vin + k*vdd}

.control
* MEASURE
{% for point in points %}
alterparam vin={{ point.vin }}
alterparam k={{ point.k }}
alterparam delta={{ point.delta }}
reset
op
let ron{{ loop.index0 }} = abs({{ point.delta }}/i(vout))
print ron{{ loop.index0 }}
{% endfor %}
.endc
.end

* pecdac8_bootsw hold current: VDD current with EN and PD low, input at each level, output at VCM
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

* The default gmin of 1 pS across every junction adds picoamperes of its own,
* more than the whole cell draws at ss_cold, so it is set a thousand times lower.
.option gmin=1e-15 abstol=1e-15

* SUPPLIES AND INPUTS
* One cell for each input level, each with its own supply so that each current
* is read alone.
vss vss 0 0
ven en 0 0
vpd pd 0 0
vout out 0 {vdd/2}
{% for level in levels %}
vdd{{ loop.index0 }} vdd{{ loop.index0 }} 0 {vdd}
vin{{ loop.index0 }} in{{ loop.index0 }} 0 {{ level }}
{% endfor %}

* CIRCUIT
{% for level in levels %}
x{{ loop.index0 }} in{{ loop.index0 }} out en pd vdd{{ loop.index0 }} vss pecdac8_bootsw
{% endfor %}

.control
op

* MEASURE
* The current drawn from each supply, and the drain current of each pfet with
* a channel end on VDD, all in nA
{% for level in levels %}
{% set cell = loop.index0 %}
let supply_{{ cell }} = -i(vdd{{ cell }})*1e9
print supply_{{ cell }}
{% for device, path in probes %}
let {{ device }}_{{ cell }} = abs(@m.x{{ cell }}.{{ path }}[id])*1e9
print {{ device }}_{{ cell }}
{% endfor %}
{% endfor %}
.endc
.end

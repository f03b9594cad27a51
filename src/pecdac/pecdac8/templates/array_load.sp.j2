* {{ cell }}, extracted: the capacitance that each bottom net presents to its inverter at {{ corner }}
{{ models }}
.temp {{ temp }}
.include {{ netlist }}

* PORTS
* Every bottom net and vss has a source of its own. The top plates float, each with {{ top_ff }} fF for the switch
* cells and the wiring and 1 TOhm to ground for the operating point.
{% for port in held %}
vs_{{ port }} {{ port }} 0 dc 0 ac 0
{% endfor %}
cextrap vtopp 0 {{ top_ff }}f
cextran vtopn 0 {{ top_ff }}f
rholdp vtopp 0 1e12
rholdn vtopn 0 1e12

* CIRCUIT
xarray {{ ports | join(" ") }} {{ cell }}

.control
* MEASURE
{% for net in nets %}
{% for other in nets %}
alter vs_{{ other }} acmag={{ 1 if other == net else 0 }}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
let load_{{ net }} = abs(imag(i(vs_{{ net }})))/(2*pi*{{ frequency }})*1e15
print load_{{ net }}
{% endfor %}
.endc
.end

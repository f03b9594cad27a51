* {{ cell }}, extracted: capacitance from each bottom net to each top plate at {{ corner }}
{{ models }}
.temp {{ temp }}
.include {{ netlist }}

* PORTS
* Every port has a source of its own, so each top-plate current holds only what couples from the driven net.
{% for port in ports %}
vs_{{ port }} {{ port }} 0 dc 0 ac 0
{% endfor %}

* CIRCUIT
xarray {{ ports | join(" ") }} {{ cell }}

.control
* MEASURE
{% for net in nets %}
{% for other in nets %}
alter vs_{{ other }} acmag={{ 1 if other == net else 0 }}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for plate in tops %}
let c_{{ net }}_{{ plate }} = abs(imag(i(vs_{{ plate }})))/(2*pi*{{ frequency }})*1e15
print c_{{ net }}_{{ plate }}
{% endfor %}
{% endfor %}
.endc
.end

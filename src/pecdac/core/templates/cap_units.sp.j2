* sky130_fd_pr__cap_mim_m3_1 of each candidate side at {{ corner }}
{{ models }}
.temp {{ temp }}

* CIRCUIT
vtop top 0 dc 0 ac 1
{% for side in sides %}
vsense{{ loop.index0 }} top t{{ loop.index0 }} 0
xunit{{ loop.index0 }} t{{ loop.index0 }} 0 sky130_fd_pr__cap_mim_m3_1 w={{ side }} l={{ side }}
{% endfor %}

.control
* MEASURE
ac lin 1 1meg 1meg
{% for side in sides %}
let cap{{ loop.index0 }} = abs(imag(i(vsense{{ loop.index0 }})))/(2*pi*1e6)*1e15
print cap{{ loop.index0 }}
{% endfor %}
.endc
.end

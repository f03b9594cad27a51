* Unit capacitor mismatch: {{ samples }} sky130_fd_pr__cap_mim_m3_1 {{ side }} x {{ side }} um units, each its own draw of the kit's mismatch
{{ models }}
.temp {{ temp }}

* CIRCUIT
* Every instance of the unit draws its own AGAUSS, so one AC point gives
* {{ samples }} samples of the unit.
vtop top 0 dc 0 ac 1
{% for index in range(samples) %}
vsense{{ index }} top t{{ index }} 0
xunit{{ index }} t{{ index }} 0 sky130_fd_pr__cap_mim_m3_1 w={{ side }} l={{ side }}
{% endfor %}

.control
* MEASURE
ac lin 1 1meg 1meg
{% for index in range(samples) %}
let cap{{ index }} = abs(imag(i(vsense{{ index }})))/(2*pi*1e6)*1e15
print cap{{ index }}
{% endfor %}
.endc
.end

* Unit capacitor, sky130_fd_pr__cap_mim_m3_1 {{ width }} x {{ length }} um at {{ corner }}

* MODELS
{{ models }}
.temp {{ temp }}

* CIRCUIT
vtop top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={{ width }} l={{ length }}

.control
* MEASURE
ac lin 1 1meg 1meg
let cap_ff = -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end

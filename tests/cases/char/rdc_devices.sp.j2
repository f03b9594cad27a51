* Bottom-plate devices alone: DC on-resistance with 2 mV across each, gate fully on, at its own rail
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}

* SUPPLIES
vhigh high 0 {vdd}
vlow low 0 0
vpdrain pdrain 0 {vdd - 2m}
vndrain ndrain 0 2m

* CIRCUIT
xp pdrain low high high sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }}
xn ndrain high low low sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }}

.control
* MEASURE
op
let rdc_p = 2m/abs(i(vpdrain))
let rdc_n = 2m/abs(i(vndrain))
print rdc_p
print rdc_n
.endc
.end

* Off switch alone: capacitance from its input to a top plate, both at mid-rail, over an AC sweep
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}

* SUPPLIES
vdd vdd 0 {vdd}
vin c 0 {vdd/2} ac 1
vtop t 0 {vdd/2}

* CIRCUIT
{% for device in devices %}
x{{ loop.index0 }} c {{ device.off_gate }} t {{ device.body }} sky130_fd_pr__{{ device.model }} w={{ device.w }} l={{ device.l }}
{% endfor %}

.control
* MEASURE
* One point a decade from 100 kHz to 100 MHz; each takes its own frequency.
ac dec 1 100k 100meg
let c_ff = abs(imag(i(vtop)))/(2*pi*real(frequency))*1e15
let c_100k = c_ff[0]
let c_100meg = c_ff[3]
let f_low = real(frequency[0])
let f_high = real(frequency[3])
print f_low
print f_high
print c_100k
print c_100meg
.endc
.end

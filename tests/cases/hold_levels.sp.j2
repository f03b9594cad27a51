* pecdac8_bootsw devices alone, each net at its logic level of hold (EN and PD low) but the two that float
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.option gmin=1e-15 abstol=1e-15

* SUPPLIES
* The sensed device's end on the high level takes its current through vsense.
vhigh high 0 {vdd}
vsense high sense 0
vin in 0 {{ vin }}
vout out 0 {vdd/2}

* DEVICES
{% for device in devices %}
x{{ device.name }} {{ device.nets | join(' ') }} sky130_fd_pr__{{ device.model }} w={{ device.w }} l={{ device.l }}
{% endfor %}

.control
op
let high_na = -i(vhigh)*1e9
let sensed_na = abs(i(vsense))*1e9
print high_na
print sensed_na
.endc
.end

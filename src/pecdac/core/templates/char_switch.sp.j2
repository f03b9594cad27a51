* {{ label }}: on-resistance against input, off current against the top plate, and off capacitance
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }} vin=0 vtop=0 vfar=0

* SUPPLIES
vdd vdd 0 {vdd}

* ON SWITCH
* The top plate side is held 1 mV from the input, towards mid-rail.
von_in a 0 {vin}
von_top b 0 {vin + (vin > vdd/2 ? -1m : 1m)}
{% for device in devices %}
xon{{ loop.index0 }} a {{ device.on_gate }} b {{ device.body }} sky130_fd_pr__{{ device.model }} w={{ device.w }} l={{ device.l }}
{% endfor %}

* OFF SWITCH
voff_in c 0 {vfar} ac 1
voff_top t 0 {vtop}
{% for device in devices %}
xoff{{ loop.index0 }} c {{ device.off_gate }} t {{ device.body }} sky130_fd_pr__{{ device.model }} w={{ device.w }} l={{ device.l }}
{% endfor %}

.control
* MEASURE
{% for vin in inputs %}
alterparam vin={{ vin }}
reset
op
let ron{{ loop.index0 }} = 1m/abs(i(von_top))
print ron{{ loop.index0 }}
{% endfor %}
{% for far in far_levels %}
{% set outer = loop.index0 %}
{% for vtop in tops %}
alterparam vfar={{ far }}
alterparam vtop={{ vtop }}
reset
op
let ioff{{ outer }}_{{ loop.index0 }} = -i(voff_top)
print ioff{{ outer }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
* Off capacitance from the input to a top plate at mid-rail
alterparam vfar={{ vdd / 2 }}
alterparam vtop={{ vdd / 2 }}
reset
ac lin 1 1meg 1meg
let coff_ff = abs(imag(i(voff_top)))/(2*pi*1e6)*1e15
print coff_ff
.endc
.end

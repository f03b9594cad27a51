* pecdac8_bootsw, extracted: off current into the output, off capacitance from the input, output capacitance
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }} vin=0 vout=0
.include {{ netlist }}

* SUPPLIES AND INPUTS
* EN and PD low: the cell holds, with its boost capacitor charged.
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 0
vpd pd 0 0
vin in 0 {vin} ac 1
vout out 0 {vout} ac 0

* CIRCUIT
xdut in out en pd vdd vss pecdac8_bootsw

.control
* MEASURE
{% for vin in inputs %}
{% set outer = loop.index0 %}
{% for vout in outputs %}
alterparam vin={{ vin }}
alterparam vout={{ vout }}
reset
op
let ioff{{ outer }}_{{ loop.index0 }} = -i(vout)
print ioff{{ outer }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
* Off capacitance from the input to an output at mid-rail
alterparam vin={{ vdd / 2 }}
alterparam vout={{ vdd / 2 }}
reset
ac lin 1 1meg 1meg
let coff_ff = abs(imag(i(vout)))/(2*pi*1e6)*1e15
print coff_ff
* Output capacitance to every other node, each held by its source
alter vin acmag=0
alter vout acmag=1
ac lin 1 1meg 1meg
let cout_ff = abs(imag(i(vout)))/(2*pi*1e6)*1e15
print cout_ff
.endc
.end

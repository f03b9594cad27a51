* pecdac8_bootsw pair tracking a mid-scale input: sampled noise of VTOPP - VTOPN
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpd pd 0 0

* INPUTS
* .noise needs an input source with an ac value; it scales no figure here.
vinp inp 0 dc {vdd/2} ac 1
vinn inn 0 {vdd/2}

* SWITCHES
xsp inp topp en pd vdd vss pecdac8_bootsw
xsn inn topn en pd vdd vss pecdac8_bootsw

* GATE NETS
* The operating point of .noise leaves each boost capacitor uncharged, so a
* bench source holds each gate net at VIN + VDD.
vgp xsp.g 0 {vdd/2 + vdd}
vgn xsn.g 0 {vdd/2 + vdd}

* TOP PLATES
{% for unit in range(units) %}
xup{{ unit }} topp 0 sky130_fd_pr__cap_mim_m3_1 w={{ unit_side }} l={{ unit_side }}
xun{{ unit }} topn 0 sky130_fd_pr__cap_mim_m3_1 w={{ unit_side }} l={{ unit_side }}
{% endfor %}

.control
* OPERATING POINT
op
let topp_error = v(topp) - v(inp)
let topn_error = v(topn) - v(inn)
print topp_error
print topn_error
let gatep_boost = v(xsp.g) - v(inp)
let gaten_boost = v(xsn.g) - v(inn)
print gatep_boost
print gaten_boost

* MEASURE
noise v(topp,topn) vinp dec {{ points }} 1k 100g
setplot noise2
let noise_v = onoise_total
print noise_v
.endc
.end

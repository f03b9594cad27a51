* pecdac8 bottom-plate path of one side: top-plate settling after each edge of bit {{ msb }} from mid code
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}

* SUPPLIES
vdd vdd 0 {vdd}
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}

* STIMULUS
* Bit {{ msb }} is high at mid code, so its gate starts low. The gate rises at
* {{ start }} ns, which takes the bottom plate down through the nfet, and falls at
* {{ start + window }} ns, which takes it back up through the pfet. Edges take 100 ps.
vmsb gate{{ msb }} 0 pwl(0 0 {{ start }}n 0 {{ start + 0.1 }}n {vdd}
+ {{ start + window }}n {vdd} {{ start + window + 0.1 }}n 0)
vlow low 0 {vdd}

* ARRAY
{% for row in inverters %}
{% set gate = 'gate%d' % row.bit if row.bit == msb else 'low' %}
xp{{ row.bit }} bottom{{ row.bit }} {{ gate }} vrefp vdd sky130_fd_pr__pfet_01v8 w={{ row.wp }} l={{ l }}
xn{{ row.bit }} bottom{{ row.bit }} {{ gate }} vrefn 0 sky130_fd_pr__nfet_01v8 w={{ row.wn }} l={{ l }}
{% for unit in range(2 ** row.bit) %}
xu{{ row.bit }}_{{ unit }} top bottom{{ row.bit }} sky130_fd_pr__cap_mim_m3_1 w={{ unit_side }} l={{ unit_side }}
{% endfor %}
{% endfor %}
xdummy top vrefn sky130_fd_pr__cap_mim_m3_1 w={{ unit_side }} l={{ unit_side }}

* TOP PLATE
* The top plate floats in the block. 1 TOhm to VCM gives the operating point
* a solution and, at seconds of time constant, leaves the edges untouched.
rhold top vcm 1e12

.tran 5p {{ start + 2 * window }}n 0 5p

.control
run

* MEASURE
* Final values at the end of each window, then the last sample outside the
* band of VDD/{{ 2 ** (bits + 1) }} round each of them.
let band = {{ vdd }}/{{ 2 ** (bits + 1) }}
meas tran t_gate_up when v(gate{{ msb }})={{ vdd / 2 }} rise=1
meas tran t_gate_down when v(gate{{ msb }})={{ vdd / 2 }} fall=1
meas tran top_mid find v(top) at={{ start }}n
meas tran top_low find v(top) at={{ start + window }}n
meas tran top_high find v(top) at={{ start + 2 * window }}n
let first = (time gt t_gate_up) and (time lt {{ start + window }}n)
let second = (time gt t_gate_down) and (time lt {{ start + 2 * window }}n)
let out_low = first and (abs(v(top) - top_low) gt band)
let out_high = second and (abs(v(top) - top_high) gt band)
let fall_ns = (vecmax(out_low*time) - t_gate_up)*1e9
let rise_ns = (vecmax(out_high*time) - t_gate_down)*1e9
let fall_step = abs(top_low - top_mid)
let rise_step = abs(top_high - top_low)
print fall_ns
print fall_step
print rise_ns
print rise_step
.endc
.end

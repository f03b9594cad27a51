* Bottom-plate inverter: large-signal settling of a full VREF step into {{ units }} unit capacitors, and DC on-resistance
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}

* SUPPLIES AND INPUT
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
* The gate falls at 5 ns, so the output rises through the pfet, and rises at
* {{ half }} ns, so it falls through the nfet. The edges take 100 ps.
vgate gate 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {{ half }}n 0 {{ half + 0.1 }}n {vdd})

* CIRCUIT
xp out gate vrefp vrefp sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }}
xn out gate vrefn 0 sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }}
{% for index in range(units) %}
xunit{{ index }} out 0 sky130_fd_pr__cap_mim_m3_1 w={{ unit_side }} l={{ unit_side }}
{% endfor %}

* DC ON-RESISTANCE
* Each device alone, gate fully on, 1 mV across it at its own rail.
vdcp dp 0 {vdd - 1m}
vdcn dn 0 1m
xdcp dp 0 vrefp vrefp sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }}
xdcn dn vrefp vrefn 0 sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }}

* OFF CURRENT
* Each device off with VDD across it, as in power-down.
voffp op 0 0
voffn on 0 {vdd}
xoffp op vrefp vrefp vrefp sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }}
xoffn on 0 vrefn 0 sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }}

.tran 10p {{ 2 * half - 5 }}n

.control
op
let rdc_p = 1m/abs(i(vdcp))
let rdc_n = 1m/abs(i(vdcn))
print rdc_p
print rdc_n
let ioff_p = abs(i(voffp))
let ioff_n = abs(i(voffn))
print ioff_p
print ioff_n
run

* MEASURE
* Time from each gate edge through VDD/2 until the output last enters the
* band of 2^-{{ bits + 1 }} of VREF round its final rail.
let band = {{ vdd }}/{{ 2 ** (bits + 1) }}
meas tran t_fall_edge when v(gate)={{ vdd / 2 }} fall=1
meas tran t_rise_edge when v(gate)={{ vdd / 2 }} rise=1
meas tran t_up when v(out)={{ vdd }}-band cross=last from=5n to={{ half }}n
meas tran t_down when v(out)=band cross=last from={{ half }}n to={{ 2 * half - 5 }}n
let rise_ns = (t_up - t_fall_edge)*1e9
let fall_ns = (t_down - t_rise_edge)*1e9
print rise_ns
print fall_ns
.endc
.end

* {{ cell }}, extracted, with every bottom-plate inverter: VTOPP - VTOPN after bit steps from mid code at {{ corner }}
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

* SUPPLIES
vdd vdd 0 {vdd}
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}

* STIMULUS
* Each inverter gate is driven directly, with edges of {{ edge }} ns. A P-side gate is the complement of its bit,
* an N-side gate the bit itself, and the dummy LSB gates stay high.
{% for gate in gates %}
v{{ gate.name }} {{ gate.name }} 0 pwl({{ gate.pwl }})
{% endfor %}

* INVERTERS
{% for row in inverters %}
xp_{{ row.net }} {{ row.net }} {{ row.gate }} vrefp vdd sky130_fd_pr__pfet_01v8 w={{ row.wp }} l={{ l }}
xn_{{ row.net }} {{ row.net }} {{ row.gate }} vrefn 0 sky130_fd_pr__nfet_01v8 w={{ row.wn }} l={{ l }}
{% endfor %}

* ARRAY
* The top plates float. Each carries {{ top_ff }} fF for the switch cells and the wiring that the array does not
* hold, and 1 TOhm to VCM gives the operating point a solution with both plates at VCM.
xarray {{ ports | join(" ") }} {{ cell }}
cextrap vtopp 0 {{ top_ff }}f
cextran vtopn 0 {{ top_ff }}f
rholdp vtopp vcm 1e12
rholdn vtopn vcm 1e12

.tran 5p {{ stop }}n 0 5p

.control
run

* MEASURE
* Each step is timed from the 50 % point of its gate edge. The final value is read at the end of its window,
* the settling time is the last sample outside 0.5 LSB of it, and the residue is the distance from it
* {{ residue_ns }} ns after the edge. VTOPP alone is judged against 0.5 of its own LSB, VDD/{{ 2 ** (bits + 1) }}.
let diff = v(vtopp) - v(vtopn)
let lsb = 2*{{ vdd }}/{{ 2 ** bits }}
{% for step in steps %}
meas tran before{{ loop.index0 }} find diff at={{ step.start }}n
meas tran final{{ loop.index0 }} find diff at={{ step.end }}n
meas tran later{{ loop.index0 }} find diff at={{ step.middle + residue_ns }}n
meas tran pbefore{{ loop.index0 }} find v(vtopp) at={{ step.start }}n
meas tran pfinal{{ loop.index0 }} find v(vtopp) at={{ step.end }}n
let inside{{ loop.index0 }} = (time gt {{ step.middle }}n) and (time lt {{ step.end }}n)
let out{{ loop.index0 }} = inside{{ loop.index0 }} and (abs(diff - final{{ loop.index0 }}) gt lsb/2)
let pout{{ loop.index0 }} = inside{{ loop.index0 }} and (abs(v(vtopp) - pfinal{{ loop.index0 }}) gt lsb/4)
let settle{{ loop.index0 }} = (vecmax(out{{ loop.index0 }}*time) - {{ step.middle }}n)*1e9
let psettle{{ loop.index0 }} = (vecmax(pout{{ loop.index0 }}*time) - {{ step.middle }}n)*1e9
let residue{{ loop.index0 }} = abs(later{{ loop.index0 }} - final{{ loop.index0 }})/lsb
let step{{ loop.index0 }} = (final{{ loop.index0 }} - before{{ loop.index0 }})/lsb
let pstep{{ loop.index0 }} = abs(pfinal{{ loop.index0 }} - pbefore{{ loop.index0 }})
print settle{{ loop.index0 }}
print residue{{ loop.index0 }}
print step{{ loop.index0 }}
print psettle{{ loop.index0 }}
print pstep{{ loop.index0 }}
{% endfor %}
.endc
.end

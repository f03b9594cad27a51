* {{ cell }}, extracted: one conversion of a {{ "%+g" % input_lsb }} LSB input at {{ corner }}
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}
.param vin={{ vin }}
.include {{ netlist }}

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vinp vinp 0 {vdd/2 + vin/2}
vinn vinn 0 {vdd/2 - vin/2}

* STIMULUS
* PD is high from the start so the boost capacitors are charged, and falls with RESET high. The code holds mid
* code through the wake, the reset, the sample and the first trial, and then steps at the start of each bit
* period. Every edge takes {{ edge }} ns.
vpd pd 0 pwl({{ pd }})
vreset reset 0 pwl({{ reset }})
vsample sample 0 pwl({{ sample }})
{% for wave in code %}
v{{ wave.port }} {{ wave.port }} 0 pwl({{ wave.pwl }})
{% endfor %}

* BLOCK
xdut {{ ports | join(" ") }} {{ cell }}

* The step is held to {{ max_step }} ns at most. On the extracted block ngspice's own choice takes about four
* times as long and gives the same plate voltages within a few uV.
.tran {{ step }}n {{ "%g" % stop }}n 0 {{ max_step }}n

.control
run

* MEASURE
* Both top plates at the end of each trial's settling window and at the end of its bit period
{% for trial in trials %}
meas tran vtopp_settle{{ trial.index }} find v(vtopp) at={{ trial.settle }}n
meas tran vtopn_settle{{ trial.index }} find v(vtopn) at={{ trial.settle }}n
meas tran vtopp_end{{ trial.index }} find v(vtopp) at={{ trial.end }}n
meas tran vtopn_end{{ trial.index }} find v(vtopn) at={{ trial.end }}n
{% endfor %}
{% for trial in trials %}
{% for figure in ("vtopp_settle", "vtopn_settle", "vtopp_end", "vtopn_end") %}
print {{ figure }}{{ trial.index }}
{% endfor %}
{% endfor %}
.endc
.end

* Stub pecdac8_bootsw: set DC currents from VDD, IN and OUT to VSS, chosen by the cell's IN and EN
{% macro pick(port) %}{% for cell in cells[:-1] %}({{ cell.when }}) ? {{ cell[port] }}n : ({% endfor %}{{ cells[-1][port] }}n{{ ")" * (cells | length - 1) }}{% endmacro %}
.subckt pecdac8_bootsw in out en pd vdd vss

* CURRENTS
* A cell draws the currents of the first row whose condition holds; the last
* row takes the rest.
bvdd vdd vss i = {{ pick("vdd") }}
bin in vss i = {{ pick("in") }}
bout out vss i = {{ pick("out") }}
{% if floating %}

* FLOATING NODE
* No DC solution: a current source charges a capacitor with nothing else on it.
cfloat float vss 1p
ifloat vss float 1n
{% endif %}
.ends pecdac8_bootsw

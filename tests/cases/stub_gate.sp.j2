* Stub pecdac8_bootsw: G follows a set list of levels chosen by the cell's IN and OUT
{% macro pick(key) %}{% for cell in cells[:-1] %}({{ cell.when }}) ? {{ cell[key] }} : ({% endfor %}{{ cells[-1][key] }}{{ ")" * (cells | length - 1) }}{% endmacro %}
.subckt pecdac8_bootsw in out en pd vdd vss
{% if shift is not none %}

* PLATE
* While EN is high OUT settles through 100 Ohm to IN plus the shift; it holds
* otherwise.
bplate vss out i = v(en) > v(vdd)/2 ? (v(in) + {{ shift }} - v(out))/100 : 0
{% endif %}
{% if cells %}

* GATE
* A cell takes the row of the first condition that holds; the last row takes
* the rest.
{% for cell in cells %}
vlevel{{ loop.index0 }} level{{ loop.index0 }} vss pwl({{ cell.levels }})
{% endfor %}
bgate g vss v = {% for cell in cells[:-1] %}({{ cell.when }}) ? v(level{{ loop.index0 }}) : ({% endfor %}v(level{{ cells | length - 1 }}){{ ")" * (cells | length - 1) }}
{% endif %}
{% if cells and "kick" in cells[0] %}

* KICK
* A cell whose OUT stands more than 0.15 V above IN, as a held top plate does
* between the turn-off deck's two bottom-plate steps, takes its row's current
* from 125 ns to 125.5 ns.
vwindow window vss pwl(0 0 125n 0 125.001n 1 125.5n 1 125.501n 0)
bkick vss out i = v(out) - v(in) > 0.15 ? v(window)*({{ pick("kick") }}) : 0
{% endif %}
.ends pecdac8_bootsw

* Deck with an unknown subcircuit

* MODELS
{{ models }}

* CIRCUIT
vsupply supply 0 {{ vdd }}
xload supply 0 no_such_cell

.control
op
print v(supply)
.endc
.end

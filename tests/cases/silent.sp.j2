* Deck that prints no figure

* CIRCUIT
vsupply supply 0 {{ vdd }}
rload supply 0 1k

.control
op
.endc
.end

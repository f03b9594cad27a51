* Deck whose second measure never triggers

* CIRCUIT
vsupply supply 0 {{ vdd }}
rload supply 0 1k

.control
* MEASURE
tran 1n 10n
meas tran vfinal find v(supply) at=5n
meas tran tcross when v(supply)=5
.endc
.end

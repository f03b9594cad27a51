* Deck that runs far longer than its time-out

* CIRCUIT
vsupply supply 0 sin(0 {{ vdd }} 1g)
rload supply middle 1k
cload middle 0 1p

.control
tran 1f 1m
print v(middle)
.endc
.end

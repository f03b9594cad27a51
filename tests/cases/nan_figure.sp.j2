* Deck that prints a figure without a value

* CIRCUIT
vsupply supply 0 {{ vdd }}
rload supply 0 1k

.control
op
echo "gain = nan"
echo "offset = 1.5e-3"
.endc
.end

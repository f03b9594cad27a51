* Resistor divider and RC step at {{ corner }}

* MODELS
{{ models }}
.temp {{ temp }}

* CIRCUIT
vsupply supply 0 pwl(0 0 1n 0 1.1n {{ vdd }})
rtop supply middle {{ resistance }}
rbottom middle 0 {{ resistance }}
cload middle 0 1p

.control
* MEASURE
tran 10p 20n
meas tran vmid find v(middle) at=19n
meas tran vpeak max v(middle)
let ratio = vmid / {{ vdd }}
print ratio
.endc
.end

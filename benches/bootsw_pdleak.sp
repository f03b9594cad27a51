* pecdac8_bootsw power-down leakage: currents drawn from VDD, IN and OUT with PD high, output at VCM

* SUPPLIES AND INPUTS
* One cell for each input (0 and VDD) and EN level (low and high), each with
* its own supply and sources so that each current is read alone.
vss vss 0 0
vcm vcm 0 {vdd/2}
vpd pd 0 {vdd}
ven_low en_low 0 0
ven_high en_high 0 {vdd}
vdd_low0 vdd_low0 0 {vdd}
vin_low0 in_low0 0 0
vout_low0 out_low0 vcm 0
vdd_low1 vdd_low1 0 {vdd}
vin_low1 in_low1 0 {vdd}
vout_low1 out_low1 vcm 0
vdd_high0 vdd_high0 0 {vdd}
vin_high0 in_high0 0 0
vout_high0 out_high0 vcm 0
vdd_high1 vdd_high1 0 {vdd}
vin_high1 in_high1 0 {vdd}
vout_high1 out_high1 vcm 0

* CIRCUIT
xlow0 in_low0 out_low0 en_low pd vdd_low0 vss pecdac8_bootsw
xlow1 in_low1 out_low1 en_low pd vdd_low1 vss pecdac8_bootsw
xhigh0 in_high0 out_high0 en_high pd vdd_high0 vss pecdac8_bootsw
xhigh1 in_high1 out_high1 en_high pd vdd_high1 vss pecdac8_bootsw

.control
op

* MEASURE
let low0 = abs(i(vdd_low0)) + abs(i(vin_low0)) + abs(i(vout_low0))
let low1 = abs(i(vdd_low1)) + abs(i(vin_low1)) + abs(i(vout_low1))
let high0 = abs(i(vdd_high0)) + abs(i(vin_high0)) + abs(i(vout_high0))
let high1 = abs(i(vdd_high1)) + abs(i(vin_high1)) + abs(i(vout_high1))
let upper0 = (low0 + low1 + abs(low0 - low1))/2
let upper1 = (high0 + high1 + abs(high0 - high1))/2
let leak_na = (upper0 + upper1 + abs(upper0 - upper1))/2*1e9
let en_low_na = upper0*1e9
let en_high_na = upper1*1e9
print en_low_na
print en_high_na
print leak_na
.endc
.end

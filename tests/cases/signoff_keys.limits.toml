# A limits file that uses keys signoff accepts and pecdac does not simulate
# with: rows swept over temperature (at) and judged by a statistic, and
# corners with more parameters (params) and the kit's only hbt level.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
hbt = "typ"
params = {vddio = 3.0, vbias = "0.6"}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125
res = "high"
cap = "high"
params = {vddio = 2.97}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "low"
cap = "low"
lib = ["build/lib/ff_cold/*.lib"]

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
at = {temp = [-40, 125]}

[[spec]]
name = "offset_mc"
figure = "offset.offset_mv"
max = 3
unit = "mV"
samples = 30
statistic = "3sigma"
about = "three sigma of the offset about its mean over 30 mismatch samples"

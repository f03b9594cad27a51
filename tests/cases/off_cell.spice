* A stand-in for the extracted pecdac8_bootsw with known capacitances: 5 fF from out to vss, 1 fF from in to
* out and 2 fF from out to en. 1 TOhm from out to vss gives the operating point a solution.
.subckt pecdac8_bootsw in out en pd vdd vss
cov out vss 5f
cio in out 1f
coe out en 2f
rov out vss 1e12
.ends pecdac8_bootsw

* kT/C of a bottom-plate sampled branch and of its integrating phase, by .noise, with the switches' gamma

* PARAMETERS
.param cs=1e-12
.param ci=4e-12
.param wsw=0.42
.param lsw=0.15
.param vin_level=0.9
.param vcmi_level=0.45
.param vref_level=0.9
.param rdc=1e12
.param fdensity=100
.csparam cs={cs}
.csparam ci={ci}
.csparam fdensity={fdensity}

* SOURCES
VGATE gate 0 {vdd}
VIN in 0 dc {vin_level} ac 1
VCMI cmi 0 {vcmi_level}
VREF ref 0 dc {vref_level} ac 1

* SAMPLING PHASE
XSTOP in gate top 0 sky130_fd_pr__nfet_01v8_lvt W={wsw} L={lsw}
CS top bottom {cs}
XSBOTTOM bottom gate cmi 0 sky130_fd_pr__nfet_01v8_lvt W={wsw} L={lsw}

* INTEGRATING PHASE
XITOP ref gate itop 0 sky130_fd_pr__nfet_01v8_lvt W={wsw} L={lsw}
CSI itop ibottom {cs}
XIBOTTOM ibottom gate sum 0 sky130_fd_pr__nfet_01v8_lvt W={wsw} L={lsw}
CI sum out {ci}
EOTA out cmi cmi sum 1e6
* DC path for the summing node. It must stay noiseless, because its own kT/Ci
* at the output is Ci/Cs times the term under test once referred to the input.
* The gmin leakage of the summing node through it lifts out by about 0.9 V,
* which the ideal amplifier ignores.
RDC sum out {rdc} noisy=0

.control
* totals in V^2, whatever a local spinit says
set sqrnoise

* SWITCH RESISTANCE
* VIN and VREF drive their own branches at once, because the branches share
* only DC nodes. The sweep starts at fdensity, so the integrating gain cannot
* cross 0.707 on the rise of its DC path.
ac dec 100 $&fdensity 1e12
let sampling_gain = mag(v(top)-v(bottom))
meas ac sampling_corner when sampling_gain=0.70710678 fall=1
let sampling_r = 1/(2*pi*sampling_corner*cs)
print sampling_r
let integrating_gain = mag(v(out)-v(cmi))*ci/cs
meas ac integrating_corner when integrating_gain=0.70710678 fall=1
let integrating_r = 1/(2*pi*integrating_corner*cs)
print integrating_r
destroy all

* SAMPLING PHASE
* density at one point far below the corner, then the total
noise v(top,bottom) VIN lin 1 $&fdensity $&fdensity
let sampling_density = onoise_spectrum
print sampling_density
destroy all
noise v(top,bottom) VIN dec 50 1 1e13
let sampling_v2 = onoise_total
print sampling_v2

* drop the first plots, so a failed second run cannot reuse their total
destroy all

* INTEGRATING PHASE
noise v(out,cmi) VREF lin 1 $&fdensity $&fdensity
let integrating_density = onoise_spectrum*(ci/cs)^2
print integrating_density
destroy all
noise v(out,cmi) VREF dec 50 1 1e13
let integrating_v2 = onoise_total*(ci/cs)^2
print integrating_v2
.endc

.end

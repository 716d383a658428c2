* OTA white noise sampled by the first integrator's integrating phase, with the OTA's own density and gm

* PARAMETERS
.param cs=1.6e-12
.param ci=6.4e-12
.param cp=0.5e-12
* cload on each output besides what the OTA netlist holds, rsw both switches in series
.param cload=0.18e-12
.param rsw=2433
.param vcm_level=0.9
.param vcmi_level=0.45
.param vref_level=0.9
.param rservo=1e12
.param cl_open=2e-12

* OTA
* The two circuits below share only ideal sources, so in .noise the devices
* of one never reach the output of the other.
.include ota_fc.spice

* SOURCES
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
VPHI1 phi1 0 {vdd}
VPHI1B phi1b 0 0
VPHI2 phi2 0 0
VPHI2B phi2b 0 {vdd}

* INTEGRATING PHASE
XINT vdd 0 sum_p sum_n outp outn ibias vcm vcmfb phi1 phi1b phi2 phi2b ota_fc
IBIAS vdd ibias 5u
VREFP refp 0 dc {vref_level} ac 1
VREFN refn 0 {vref_level}
RTOPP refp topp {rsw/2} noisy=0
CSP topp botp {cs}
RBOTP botp sum_p {rsw/2} noisy=0
CPP sum_p 0 {cp}
CIP sum_p outn {ci}
RTOPN refn topn {rsw/2} noisy=0
CSN topn botn {cs}
RBOTN botn sum_n {rsw/2} noisy=0
CPN sum_n 0 {cp}
CIN sum_n outp {ci}
CLP outp 0 {cload}
CLN outn 0 {cload}
* across both Cs, for .noise: what the virtual-ground switch leaves on Ci
BACROSS across 0 V = v(botp)-v(topp)-v(botn)+v(topn)

* INTEGRATING PHASE SERVOS
* Both act far below 1 Hz. The differential one nulls the OTA's offset at
* the outputs through the summing nodes' only DC path, so that path is
* noiseless and huge against the capacitors there.
BOCM ocm 0 V = 0.5*(v(outp)+v(outn))
GCM 0 vcs ocm vcm 1u
CCM vcs 0 1
RCM vcs 0 1e12 noisy=0
BCMFB vcmfb 0 V = v(xint.vcmref)+v(vcs)
GDM 0 vsd outp outn 1u
CDM vsd 0 1
RDM vsd 0 1e12 noisy=0
BSP servo_p 0 V = {vcmi_level}-0.5*v(vsd)
BSN servo_n 0 V = {vcmi_level}+0.5*v(vsd)
RSP servo_p sum_p {rservo} noisy=0
RSN servo_n sum_n {rservo} noisy=0

* OPEN LOOP
XDUT vdd 0 inp inn ol_outp ol_outn ol_ibias vcm ol_vcmfb phi1 phi1b phi2 phi2b ota_fc
IOLBIAS vdd ol_ibias 5u
VCMI cmi 0 {vcmi_level}
VAC vdm ol_vsd dc 0 ac 1
EINP inp cmi vdm 0 0.5
EINN inn cmi vdm 0 -0.5
CLOLP ol_outp 0 {cl_open}
CLOLN ol_outn 0 {cl_open}

* OPEN LOOP SERVOS
BOLOCM ol_ocm 0 V = 0.5*(v(ol_outp)+v(ol_outn))
GOLCM 0 ol_vcs ol_ocm vcm 1u
COLCM ol_vcs 0 1
ROLCM ol_vcs 0 1e12 noisy=0
BOLCMFB ol_vcmfb 0 V = v(xdut.vcmref)+v(ol_vcs)
GOLDM ol_vsd 0 ol_outp ol_outn 1u
COLDM ol_vsd 0 1
ROLDM ol_vsd 0 1e12 noisy=0

.nodeset v(vcs)=0 v(vsd)=0 v(outp)=0.9 v(outn)=0.9
.nodeset v(ol_vcs)=0 v(ol_vsd)=0 v(ol_outp)=0.9 v(ol_outn)=0.9

.control
* densities in V^2/Hz and totals in V^2, whatever a local spinit says
set sqrnoise

* OPERATING POINT
op
let ota_gm = @m.xdut.xmina.msky130_fd_pr__pfet_01v8_lvt[gm]
let integrator_gm = @m.xint.xmina.msky130_fd_pr__pfet_01v8_lvt[gm]
print ota_gm integrator_gm
destroy all

* OPEN-LOOP DENSITY
* input-referred, at 1 MHz alone, where flicker noise still adds a few percent
noise v(ol_outp,ol_outn) VAC lin 1 1meg 1meg
let ota_density = inoise_spectrum
print ota_density
destroy all

* SUMMING NODE
noise v(sum_p,sum_n) VREFP dec 40 1 10g
let summing_v2 = onoise_total
print summing_v2
destroy all

* PLATE AT THE VIRTUAL-GROUND SWITCH
noise v(botp,botn) VREFP dec 40 1 10g
let plate_v2 = onoise_total
print plate_v2
destroy all

* HELD ON CI
* When the virtual-ground switch opens, Ci keeps Cs times the voltage across
* Cs. The top-plate switch carries the same noise current as the bottom one,
* so the bottom plate alone reads high.
noise v(across) VREFP dec 40 1 10g
let held_v2 = onoise_total
print held_v2
.endc

.end

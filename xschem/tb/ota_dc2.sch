v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -760 -320 -760 -340 {}
N -760 -340 -640 -340 {}
N -640 -340 0 -340 {}
N 0 -340 0 -160 {}
N -640 -180 -640 -340 {}
N -640 -120 -640 0 {}
N -640 0 -120 0 {}
N -340 -220 -340 -190 {}
N -340 -190 -340 -160 {}
N -340 -190 -240 -190 {}
N -340 -280 -340 -310 {}
N -340 -310 -140 -310 {}
N -140 -310 -140 -80 {}
N -140 -80 -120 -80 {}
N -340 -100 -340 -40 {}
N -340 -40 -120 -40 {}
N -380 -230 -410 -230 {}
N -380 -150 -410 -150 {}
N -380 -270 -460 -270 {}
N -460 -270 -460 -190 {}
N -460 -190 -460 -110 {}
N -460 -110 -380 -110 {}
N -460 -190 -500 -190 {}
N -120 40 -280 40 {}
N -280 40 -280 260 {}
N -120 80 -180 80 {}
N -180 80 -180 260 {}
N -120 120 -140 120 {}
N -140 120 -140 200 {}
N -140 200 -60 200 {}
N -60 200 -60 260 {}
N 120 80 180 80 {}
N 180 80 180 260 {}
N 120 120 140 120 {}
N 140 120 140 200 {}
N 140 200 60 200 {}
N 60 200 60 260 {}
N 120 -40 440 -40 {}
N 120 -80 560 -80 {}
N 120 0 280 0 {}
N 280 0 280 200 {}
N 500 320 500 260 {}
N 500 260 580 260 {}
N 580 220 540 220 {}
N 620 210 620 160 {}
N 620 160 720 160 {}
N 720 160 820 160 {}
N 820 160 820 180 {}
N 720 180 720 160 {}
N -860 580 -740 580 {}
N -740 580 -600 580 {}
N -600 580 -500 580 {}
N -500 580 -380 580 {}
N -380 520 -380 500 {}
N -380 500 -420 500 {}
C {ota_fc2.sym} 0 0 0 0 {name=xdut}
C {capa.sym} 560 -50 0 0 {name=CLP value=\{cl\} m=1}
C {capa.sym} 440 -10 0 0 {name=CLN value=\{cl\} m=1}
C {vsource.sym} -760 -290 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {isource.sym} -640 -150 0 0 {name=IBIAS value=5u}
C {vsource.sym} -280 290 0 0 {name=VCM value=0.9 savecurrent=false}
C {vsource.sym} -240 -160 0 0 {name=VCMI value=\{vcmi\} savecurrent=false}
C {vsource.sym} -180 290 0 0 {name=VPHI1 value=\{vdd\} savecurrent=false}
C {vsource.sym} -60 290 0 0 {name=VPHI1B value=0 savecurrent=false}
C {vsource.sym} 180 290 0 0 {name=VPHI2 value=0 savecurrent=false}
C {vsource.sym} 60 290 0 0 {name=VPHI2B value=\{vdd\} savecurrent=false}
C {vccs.sym} -860 610 0 0 {name=GDM value=1u}
C {isource.sym} -740 610 2 1 {name=IDM value=\{1u*vod_target\}}
C {capa.sym} -600 610 0 0 {name=CDM value=1 m=1}
C {res.sym} -500 610 0 0 {name=RDM value=1e12 m=1}
C {vsource.sym} -380 550 0 0 {name=VAC value="dc 0 ac 1" savecurrent=false}
C {vcvs.sym} -340 -250 0 0 {name=EINP value=0.5}
C {vcvs.sym} -340 -130 2 1 {name=EINN value=-0.5}
C {bsource.sym} 500 350 0 0 {name=BOCM VAR=V FUNC="0.5*(v(outp)+v(outn))" m=1}
C {vccs.sym} 620 240 2 1 {name=GCM value=1u}
C {capa.sym} 720 210 0 0 {name=CCM value=1 m=1}
C {res.sym} 820 210 0 0 {name=RCM value=1e12 m=1}
C {bsource.sym} 280 230 0 0 {name=BCMFB VAR=V FUNC="v(xdut.vcmref)+v(vcs)" m=1}
C {code_shown.sym} 1200 -400 0 0 {name=MODELS only_toplevel=false format="tcleval( @value )" value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt"}
C {code_shown.sym} 1200 -240 0 0 {name=CONTROL only_toplevel=false value=".param vcmi=0.45 cl=2p vod_target=0
.nodeset v(vcs)=0 v(vsd)=0 v(outp)=0.9 v(outn)=0.9
.control
* GAIN AT THE COMMON MODE AND AT BOTH ENDS OF THE SWING
* at the common mode: supply current (vdd, ibias drawn from it), in-band input noise (10 Hz to 10 kHz), and
* vcmfb - vcmref, the output common-mode error that the clocked CMFB settles to
foreach target 0 0.6 -0.6
  alterparam vod_target = $target
  reset
  op
  let op_vod_mv = 1000*(v(outp)-v(outn))
  let op_cm_v = 0.5*(v(outp)+v(outn))
  let op_vos_mv = 1000*(v(inp)-v(inn))
  print op_vod_mv op_cm_v op_vos_mv
  if $target = 0
    let ota_idd_ua = -1e6*i(vdd)
    let cmfb_err_mv = 1000*v(vcs)
    print ota_idd_ua cmfb_err_mv
  end
  ac dec 20 1 1g
  let gain = v(outp,outn)/v(inp,inn)
  let gain_mag_db = db(gain)
  meas ac gain_db find gain_mag_db at=10
  if $target = 0
    let phase_deg = 180/pi*cph(gain)
    meas ac ugf when gain_mag_db=0
    meas ac phase_ugf find phase_deg when gain_mag_db=0
    let ugf_mhz = ugf/1e6
    let pm_deg = 180+phase_ugf
    print ugf_mhz pm_deg
    noise v(outp,outn) vac dec 20 10 10k
    setplot noise2
    let noise_uv = 1e6*inoise_total
    print noise_uv
  end
  destroy all
end
.endc
"}
C {lab_wire.sym} -400 -340 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -760 -260 0 0 {name=l2 lab=0}
C {lab_wire.sym} -400 0 2 0 {name=l3 sig_type=std_logic lab=ibias}
C {gnd.sym} 0 160 0 0 {name=l4 lab=0}
C {gnd.sym} -240 -130 0 0 {name=l5 lab=0}
C {lab_wire.sym} -240 -310 2 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_wire.sym} -240 -40 2 0 {name=l7 sig_type=std_logic lab=inn}
C {gnd.sym} -410 -230 0 0 {name=l8 lab=0}
C {gnd.sym} -410 -150 0 0 {name=l9 lab=0}
C {lab_pin.sym} -500 -190 0 0 {name=l10 sig_type=std_logic lab=vdm}
C {lab_wire.sym} -200 40 2 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_wire.sym} -170 80 2 0 {name=l12 sig_type=std_logic lab=phi1}
C {lab_wire.sym} -100 200 2 0 {name=l13 sig_type=std_logic lab=phi1b}
C {lab_wire.sym} 130 80 2 0 {name=l14 sig_type=std_logic lab=phi2}
C {lab_wire.sym} 80 200 2 0 {name=l15 sig_type=std_logic lab=phi2b}
C {gnd.sym} -280 320 0 0 {name=l16 lab=0}
C {gnd.sym} -180 320 0 0 {name=l17 lab=0}
C {gnd.sym} -60 320 0 0 {name=l18 lab=0}
C {gnd.sym} 60 320 0 0 {name=l19 lab=0}
C {gnd.sym} 180 320 0 0 {name=l20 lab=0}
C {lab_wire.sym} 300 -80 2 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_wire.sym} 300 -40 2 0 {name=l22 sig_type=std_logic lab=outn}
C {gnd.sym} 440 20 0 0 {name=l23 lab=0}
C {gnd.sym} 560 -20 0 0 {name=l24 lab=0}
C {lab_wire.sym} 150 0 2 0 {name=l25 sig_type=std_logic lab=vcmfb}
C {gnd.sym} 280 260 0 0 {name=l26 lab=0}
C {gnd.sym} 500 380 0 0 {name=l27 lab=0}
C {gnd.sym} 620 270 0 0 {name=l28 lab=0}
C {lab_pin.sym} 540 220 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 660 160 2 0 {name=l30 sig_type=std_logic lab=vcs}
C {gnd.sym} 720 240 0 0 {name=l31 lab=0}
C {gnd.sym} 820 240 0 0 {name=l32 lab=0}
C {lab_wire.sym} -440 580 2 0 {name=l33 sig_type=std_logic lab=vsd}
C {gnd.sym} -860 640 0 0 {name=l34 lab=0}
C {gnd.sym} -740 640 0 0 {name=l35 lab=0}
C {gnd.sym} -600 640 0 0 {name=l36 lab=0}
C {gnd.sym} -500 640 0 0 {name=l37 lab=0}
C {lab_pin.sym} -900 590 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} -900 630 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420 500 0 0 {name=l40 sig_type=std_logic lab=vdm}
T {SUPPLY AND BIAS} -800 -420 0 0 0.4 0.4 {}
T {INPUT DRIVE} -610 -300 0 0 0.4 0.4 {}
T {REFERENCE AND PHASES, HELD IN PHI1} -300 370 0 0 0.4 0.4 {}
T {LOADS, 2 pF A SIDE} 380 -160 0 0 0.4 0.4 {}
T {COMMON-MODE SERVO: INTEGRATES (VOCM - VCM) ONTO VCMFB,
RELATIVE TO THE CMFB REFERENCE} 300 70 0 0 0.4 0.4 {}
T {DIFFERENTIAL SERVO: INTEGRATES (VOD - VOD_TARGET) ONTO THE INPUT} -900 440 0 0 0.4 0.4 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota_fc.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -160 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 1 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 -80 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 -40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -120 40 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 80 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -120 120 0 0 {name=l8 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 120 -80 2 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 -40 2 0 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 0 2 0 {name=l11 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 120 80 2 0 {name=l12 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 120 120 2 0 {name=l13 sig_type=std_logic lab=phi2b}
T {OTA UNDER TEST, 2 pF LOAD A SIDE} -140 -230 0 0 0.4 0.4 {}
C {capa.sym} 260 -60 0 0 {name=CLP value=\{cl\} m=1}
C {lab_pin.sym} 260 -90 3 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 -30 1 0 {name=l15 sig_type=std_logic lab=0}
C {capa.sym} 340 -60 0 0 {name=CLN value=\{cl\} m=1}
C {lab_pin.sym} 340 -90 3 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 -30 1 0 {name=l17 sig_type=std_logic lab=0}
T {SUPPLIES, REFERENCES, PHASES HELD IN PHI1} -140 300 0 0 0.4 0.4 {}
C {vsource.sym} 0 400 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 370 3 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 1 0 {name=l19 sig_type=std_logic lab=0}
C {isource.sym} 100 400 0 0 {name=IBIAS value=5u}
C {lab_pin.sym} 100 370 3 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 430 1 0 {name=l21 sig_type=std_logic lab=ibias}
C {vsource.sym} 200 400 0 0 {name=VCM value=0.9 savecurrent=false}
C {lab_pin.sym} 200 370 3 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 430 1 0 {name=l23 sig_type=std_logic lab=0}
C {vsource.sym} 300 400 0 0 {name=VCMI value=\{vcmi\} savecurrent=false}
C {lab_pin.sym} 300 370 3 0 {name=l24 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 300 430 1 0 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} 400 400 0 0 {name=VPHI1 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 400 370 3 0 {name=l26 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 400 430 1 0 {name=l27 sig_type=std_logic lab=0}
C {vsource.sym} 500 400 0 0 {name=VPHI1B value=0 savecurrent=false}
C {lab_pin.sym} 500 370 3 0 {name=l28 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 500 430 1 0 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} 600 400 0 0 {name=VPHI2 value=0 savecurrent=false}
C {lab_pin.sym} 600 370 3 0 {name=l30 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 600 430 1 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 700 400 0 0 {name=VPHI2B value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 700 370 3 0 {name=l32 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 700 430 1 0 {name=l33 sig_type=std_logic lab=0}
T {DIFFERENTIAL SERVO: INTEGRATES (VOD - VOD_TARGET) ONTO THE INPUT} -140 560 0 0 0.4 0.4 {}
C {vccs.sym} 60 660 0 0 {name=GDM value=1u}
C {lab_pin.sym} 60 630 3 0 {name=l34 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 60 690 1 0 {name=l35 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 640 0 0 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 680 0 0 {name=l37 sig_type=std_logic lab=outn}
C {isource.sym} 160 660 0 0 {name=IDM value=\{1u*vod_target\}}
C {lab_pin.sym} 160 630 3 0 {name=l38 sig_type=std_logic lab=0}
C {lab_pin.sym} 160 690 1 0 {name=l39 sig_type=std_logic lab=vsd}
C {capa.sym} 240 660 0 0 {name=CDM value=1 m=1}
C {lab_pin.sym} 240 630 3 0 {name=l40 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 240 690 1 0 {name=l41 sig_type=std_logic lab=0}
C {res.sym} 320 660 0 0 {name=RDM value=1e12 m=1}
C {lab_pin.sym} 320 630 3 0 {name=l42 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 320 690 1 0 {name=l43 sig_type=std_logic lab=0}
C {vsource.sym} 420 660 0 0 {name=VAC value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 420 630 3 0 {name=l44 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 420 690 1 0 {name=l45 sig_type=std_logic lab=vsd}
C {vcvs.sym} 560 660 0 0 {name=EINP value=0.5}
C {lab_pin.sym} 560 630 3 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 690 1 0 {name=l47 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 520 640 0 0 {name=l48 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 520 680 0 0 {name=l49 sig_type=std_logic lab=0}
C {vcvs.sym} 700 660 0 0 {name=EINN value=-0.5}
C {lab_pin.sym} 700 630 3 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 690 1 0 {name=l51 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 660 640 0 0 {name=l52 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 660 680 0 0 {name=l53 sig_type=std_logic lab=0}
T {COMMON-MODE SERVO: INTEGRATES (VOCM - VCM) ONTO VCMFB, RELATIVE TO THE CMFB REFERENCE} -140 820 0 0 0.4 0.4 {}
C {bsource.sym} 60 920 0 0 {name=BOCM VAR=V FUNC="0.5*(v(outp)+v(outn))" m=1}
C {lab_pin.sym} 60 890 3 0 {name=l54 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 60 950 1 0 {name=l55 sig_type=std_logic lab=0}
C {vccs.sym} 200 920 0 0 {name=GCM value=1u}
C {lab_pin.sym} 200 890 3 0 {name=l56 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 950 1 0 {name=l57 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 160 900 0 0 {name=l58 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 160 940 0 0 {name=l59 sig_type=std_logic lab=vcm}
C {capa.sym} 280 920 0 0 {name=CCM value=1 m=1}
C {lab_pin.sym} 280 890 3 0 {name=l60 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 280 950 1 0 {name=l61 sig_type=std_logic lab=0}
C {res.sym} 360 920 0 0 {name=RCM value=1e12 m=1}
C {lab_pin.sym} 360 890 3 0 {name=l62 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 360 950 1 0 {name=l63 sig_type=std_logic lab=0}
C {bsource.sym} 480 920 0 0 {name=BCMFB VAR=V FUNC="v(xdut.vcmref)+v(vcs)" m=1}
C {lab_pin.sym} 480 890 3 0 {name=l64 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 480 950 1 0 {name=l65 sig_type=std_logic lab=0}
C {code_shown.sym} 900 -400 0 0 {name=MODELS only_toplevel=false format="tcleval( @value )" value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt"}
C {code_shown.sym} 900 -240 0 0 {name=CONTROL only_toplevel=false value=".param vcmi=0.45 cl=2p vod_target=0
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

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -90 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1
L=8
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 3 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 1 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB2
L=8
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 3 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 30 1 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MB6
L=8
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -30 3 0 {name=l9 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 30 1 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MB8
L=8
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 3 0 {name=l13 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 800 30 1 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MB5
L=4.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 3 0 {name=l17 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 30 1 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MB3
L=4
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 3 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 1 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MB4
L=4
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 3 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 30 1 0 {name=l26 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MB7
L=4
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -30 3 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 30 1 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1840 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB9
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 3 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 1 0 {name=l34 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 200 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {CORE} -40 450 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MTAIL
L=4
W=96
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 510 3 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 570 1 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 540 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 540 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 540 0 0 {name=MTC
L=1
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 510 3 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 570 1 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 540 0 0 {name=l43 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 280 540 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 540 0 0 {name=MINA
L=1
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 510 3 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 570 1 0 {name=l46 sig_type=std_logic lab=fa}
C {lab_pin.sym} 500 540 0 0 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 540 2 0 {name=l48 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 540 0 0 {name=MINB
L=1
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 510 3 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 570 1 0 {name=l50 sig_type=std_logic lab=fb}
C {lab_pin.sym} 760 540 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 540 2 0 {name=l52 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=MSA
L=8
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 510 3 0 {name=l53 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1060 570 1 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 540 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 540 0 0 {name=MSB
L=8
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 510 3 0 {name=l57 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 570 1 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 540 0 0 {name=l59 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 540 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 540 0 0 {name=MNCA
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 510 3 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 570 1 0 {name=l62 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1540 540 0 0 {name=l63 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1580 540 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 540 0 0 {name=MNCB
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 510 3 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1840 570 1 0 {name=l66 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1800 540 0 0 {name=l67 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1840 540 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MPCA
L=0.5
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 710 3 0 {name=l69 sig_type=std_logic lab=pca}
C {lab_pin.sym} 20 770 1 0 {name=l70 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 740 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 740 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 740 0 0 {name=MPCB
L=0.5
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 710 3 0 {name=l73 sig_type=std_logic lab=pcb}
C {lab_pin.sym} 280 770 1 0 {name=l74 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 740 0 0 {name=l75 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 280 740 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 740 0 0 {name=MPSA
L=4
W=96
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 710 3 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 770 1 0 {name=l78 sig_type=std_logic lab=pca}
C {lab_pin.sym} 500 740 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 740 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 740 0 0 {name=MPSB
L=4
W=96
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 710 3 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 770 1 0 {name=l82 sig_type=std_logic lab=pcb}
C {lab_pin.sym} 760 740 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 740 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {CMFB SWITCHES} -40 990 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MS1N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1050 3 0 {name=l85 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1110 1 0 {name=l86 sig_type=std_logic lab=cst_p}
C {lab_pin.sym} -20 1080 0 0 {name=l87 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 1080 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1080 0 0 {name=MS1P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 1050 3 0 {name=l89 sig_type=std_logic lab=cst_p}
C {lab_pin.sym} 280 1110 1 0 {name=l90 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 1080 0 0 {name=l91 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 280 1080 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1080 0 0 {name=MS2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 1050 3 0 {name=l93 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 540 1110 1 0 {name=l94 sig_type=std_logic lab=csb_p}
C {lab_pin.sym} 500 1080 0 0 {name=l95 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 540 1080 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1080 0 0 {name=MS2P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 1050 3 0 {name=l97 sig_type=std_logic lab=csb_p}
C {lab_pin.sym} 800 1110 1 0 {name=l98 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 760 1080 0 0 {name=l99 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 800 1080 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1080 0 0 {name=MS3N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1050 3 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 1110 1 0 {name=l102 sig_type=std_logic lab=cst_p}
C {lab_pin.sym} 1020 1080 0 0 {name=l103 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 1080 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1080 0 0 {name=MS3P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 1050 3 0 {name=l105 sig_type=std_logic lab=cst_p}
C {lab_pin.sym} 1320 1110 1 0 {name=l106 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 1080 0 0 {name=l107 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1320 1080 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1080 0 0 {name=MS4N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 1050 3 0 {name=l109 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1580 1110 1 0 {name=l110 sig_type=std_logic lab=csb_p}
C {lab_pin.sym} 1540 1080 0 0 {name=l111 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1580 1080 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1080 0 0 {name=MS4P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 1050 3 0 {name=l113 sig_type=std_logic lab=csb_p}
C {lab_pin.sym} 1840 1110 1 0 {name=l114 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1800 1080 0 0 {name=l115 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1840 1080 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MS5N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1250 3 0 {name=l117 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1310 1 0 {name=l118 sig_type=std_logic lab=cst_n}
C {lab_pin.sym} -20 1280 0 0 {name=l119 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 1280 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1280 0 0 {name=MS5P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 1250 3 0 {name=l121 sig_type=std_logic lab=cst_n}
C {lab_pin.sym} 280 1310 1 0 {name=l122 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 1280 0 0 {name=l123 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 280 1280 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1280 0 0 {name=MS6N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 1250 3 0 {name=l125 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 540 1310 1 0 {name=l126 sig_type=std_logic lab=csb_n}
C {lab_pin.sym} 500 1280 0 0 {name=l127 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 540 1280 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1280 0 0 {name=MS6P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 1250 3 0 {name=l129 sig_type=std_logic lab=csb_n}
C {lab_pin.sym} 800 1310 1 0 {name=l130 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 760 1280 0 0 {name=l131 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 800 1280 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1280 0 0 {name=MS7N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1250 3 0 {name=l133 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 1310 1 0 {name=l134 sig_type=std_logic lab=cst_n}
C {lab_pin.sym} 1020 1280 0 0 {name=l135 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 1280 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1280 0 0 {name=MS7P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 1250 3 0 {name=l137 sig_type=std_logic lab=cst_n}
C {lab_pin.sym} 1320 1310 1 0 {name=l138 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 1280 0 0 {name=l139 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1320 1280 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1280 0 0 {name=MS8N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 1250 3 0 {name=l141 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1580 1310 1 0 {name=l142 sig_type=std_logic lab=csb_n}
C {lab_pin.sym} 1540 1280 0 0 {name=l143 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1580 1280 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1280 0 0 {name=MS8P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 1250 3 0 {name=l145 sig_type=std_logic lab=csb_n}
C {lab_pin.sym} 1840 1310 1 0 {name=l146 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1800 1280 0 0 {name=l147 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1840 1280 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {CMFB CAPACITORS} -40 1530 0 0 0.6 0.6 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1620 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 3 0 {name=l149 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1650 1 0 {name=l150 sig_type=std_logic lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1620 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1590 3 0 {name=l151 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 1650 1 0 {name=l152 sig_type=std_logic lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1620 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1590 3 0 {name=l153 sig_type=std_logic lab=cst_p}
C {lab_pin.sym} 520 1650 1 0 {name=l154 sig_type=std_logic lab=csb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1620 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1590 3 0 {name=l155 sig_type=std_logic lab=cst_n}
C {lab_pin.sym} 780 1650 1 0 {name=l156 sig_type=std_logic lab=csb_n}
T {PORTS} -40 1730 0 0 0.6 0.6 {}
C {iopin.sym} 0 1820 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 1820 0 0 {name=p2 lab=vss}
C {ipin.sym} 520 1820 0 0 {name=p3 lab=inp}
C {ipin.sym} 780 1820 0 0 {name=p4 lab=inn}
C {opin.sym} 1040 1820 0 0 {name=p5 lab=outp}
C {opin.sym} 1300 1820 0 0 {name=p6 lab=outn}
C {iopin.sym} 1560 1820 0 0 {name=p7 lab=ibias}
C {ipin.sym} 0 1900 0 0 {name=p8 lab=vcm}
C {iopin.sym} 260 1900 0 0 {name=p9 lab=vcmfb}
C {ipin.sym} 520 1900 0 0 {name=p10 lab=phi1}
C {ipin.sym} 780 1900 0 0 {name=p11 lab=phi1b}
C {ipin.sym} 1040 1900 0 0 {name=p12 lab=phi2}
C {ipin.sym} 1300 1900 0 0 {name=p13 lab=phi2b}

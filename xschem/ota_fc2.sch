v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 560 80 590 {}
N 80 590 80 660 {}
N 320 560 320 590 {}
N 320 590 320 660 {}
N 560 560 560 590 {}
N 560 590 560 660 {}
N 800 560 800 590 {}
N 800 590 800 660 {}
N 1040 560 1040 590 {}
N 1040 590 1040 660 {}
N 320 100 320 70 {}
N 320 70 320 0 {}
N 560 100 560 70 {}
N 560 70 560 0 {}
N 800 100 800 70 {}
N 800 70 800 0 {}
N 1040 100 1040 70 {}
N 1040 70 1040 0 {}
N 120 560 140 560 {}
N 140 560 280 560 {}
N 140 560 140 480 {}
N 140 480 80 480 {}
N 80 530 80 480 {}
N 80 480 80 260 {}
N 80 260 40 260 {}
N 280 100 260 100 {}
N 260 100 260 170 {}
N 260 170 320 170 {}
N 320 130 320 170 {}
N 320 170 320 200 {}
N 320 200 320 300 {}
N 320 300 320 530 {}
N 320 200 500 200 {}
N 500 200 500 100 {}
N 500 100 520 100 {}
N 320 300 360 300 {}
N 520 560 500 560 {}
N 500 560 500 480 {}
N 500 480 560 480 {}
N 560 130 560 300 {}
N 560 300 560 480 {}
N 560 480 560 530 {}
N 560 300 600 300 {}
N 760 100 740 100 {}
N 740 100 740 170 {}
N 740 170 800 170 {}
N 800 130 800 170 {}
N 800 170 800 300 {}
N 800 300 800 530 {}
N 800 300 840 300 {}
N 1000 100 980 100 {}
N 980 100 980 170 {}
N 980 170 1040 170 {}
N 1040 130 1040 170 {}
N 1040 170 1040 300 {}
N 1040 300 1040 530 {}
N 1040 300 1080 300 {}
N 1420 100 1420 70 {}
N 1420 70 1420 0 {}
N 1420 560 1420 590 {}
N 1420 590 1420 660 {}
N 1420 130 1420 190 {}
N 1420 250 1420 300 {}
N 1420 300 1420 350 {}
N 1420 410 1420 470 {}
N 1420 470 1420 530 {}
N 1420 220 1300 220 {}
N 1420 380 1300 380 {}
N 1420 300 1360 300 {}
N 2220 100 2220 70 {}
N 2220 70 2220 0 {}
N 2220 560 2220 590 {}
N 2220 590 2220 660 {}
N 2220 130 2220 190 {}
N 2220 250 2220 300 {}
N 2220 300 2220 350 {}
N 2220 410 2220 470 {}
N 2220 470 2220 530 {}
N 2220 220 2340 220 {}
N 2220 380 2340 380 {}
N 2220 300 2280 300 {}
N 1700 100 1700 70 {}
N 1700 70 1700 0 {}
N 1700 240 1700 210 {}
N 1700 130 1700 170 {}
N 1700 170 1700 210 {}
N 1940 100 1940 70 {}
N 1940 70 1940 0 {}
N 1940 240 1940 210 {}
N 1940 130 1940 170 {}
N 1940 170 1940 210 {}
N 1700 170 1940 170 {}
N 1700 270 1700 470 {}
N 1700 470 1420 470 {}
N 1940 270 1940 470 {}
N 1940 470 2220 470 {}
N -100 0 2220 0 {}
N -100 660 2220 660 {}
N 2680 130 2680 110 {}
N 2680 110 2800 110 {}
N 2800 110 2920 110 {}
N 2920 110 2920 130 {}
N 2680 190 2680 210 {}
N 2680 210 2800 210 {}
N 2800 210 2920 210 {}
N 2920 210 2920 190 {}
N 2680 160 2560 160 {}
N 2920 160 3040 160 {}
N 3280 130 3280 110 {}
N 3280 110 3400 110 {}
N 3400 110 3520 110 {}
N 3520 110 3520 130 {}
N 3280 190 3280 210 {}
N 3280 210 3400 210 {}
N 3400 210 3520 210 {}
N 3520 210 3520 190 {}
N 3280 160 3160 160 {}
N 3520 160 3640 160 {}
N 2680 470 2680 450 {}
N 2680 450 2800 450 {}
N 2800 450 2920 450 {}
N 2920 450 2920 470 {}
N 2680 530 2680 550 {}
N 2680 550 2800 550 {}
N 2800 550 2920 550 {}
N 2920 550 2920 530 {}
N 2680 500 2560 500 {}
N 2920 500 3040 500 {}
N 3280 470 3280 450 {}
N 3280 450 3400 450 {}
N 3400 450 3520 450 {}
N 3520 450 3520 470 {}
N 3280 530 3280 550 {}
N 3280 550 3400 550 {}
N 3400 550 3520 550 {}
N 3520 550 3520 530 {}
N 3280 500 3160 500 {}
N 3520 500 3640 500 {}
N 4140 130 4140 110 {}
N 4140 110 4260 110 {}
N 4260 110 4380 110 {}
N 4380 110 4380 130 {}
N 4140 190 4140 210 {}
N 4140 210 4260 210 {}
N 4260 210 4380 210 {}
N 4380 210 4380 190 {}
N 4140 160 4020 160 {}
N 4380 160 4500 160 {}
N 4740 130 4740 110 {}
N 4740 110 4860 110 {}
N 4860 110 4980 110 {}
N 4980 110 4980 130 {}
N 4740 190 4740 210 {}
N 4740 210 4860 210 {}
N 4860 210 4980 210 {}
N 4980 210 4980 190 {}
N 4740 160 4620 160 {}
N 4980 160 5100 160 {}
N 4140 470 4140 450 {}
N 4140 450 4260 450 {}
N 4260 450 4380 450 {}
N 4380 450 4380 470 {}
N 4140 530 4140 550 {}
N 4140 550 4260 550 {}
N 4260 550 4380 550 {}
N 4380 550 4380 530 {}
N 4140 500 4020 500 {}
N 4380 500 4500 500 {}
N 4740 470 4740 450 {}
N 4740 450 4860 450 {}
N 4860 450 4980 450 {}
N 4980 450 4980 470 {}
N 4740 530 4740 550 {}
N 4740 550 4860 550 {}
N 4860 550 4980 550 {}
N 4980 550 4980 530 {}
N 4740 500 4620 500 {}
N 4980 500 5100 500 {}
N 2800 210 2800 250 {}
N 2800 250 3100 250 {}
N 3100 250 3400 250 {}
N 3400 250 3400 210 {}
N 3100 300 3100 250 {}
N 2800 450 2800 410 {}
N 2800 410 3100 410 {}
N 3100 410 3400 410 {}
N 3400 410 3400 450 {}
N 3100 360 3100 410 {}
N 4260 210 4260 250 {}
N 4260 250 4560 250 {}
N 4560 250 4860 250 {}
N 4860 250 4860 210 {}
N 4560 300 4560 250 {}
N 4260 450 4260 410 {}
N 4260 410 4560 410 {}
N 4560 410 4860 410 {}
N 4860 410 4860 450 {}
N 4560 360 4560 410 {}
N 2800 110 2800 70 {}
N 2800 70 2760 70 {}
N 4860 110 4860 70 {}
N 4860 70 4900 70 {}
N 2800 550 2800 590 {}
N 2800 590 2760 590 {}
N 4860 550 4860 590 {}
N 4860 590 4900 590 {}
N 3400 110 3400 40 {}
N 3400 40 3720 40 {}
N 3720 40 3720 300 {}
N 3400 40 3340 40 {}
N 4260 110 4260 40 {}
N 4260 40 3940 40 {}
N 3940 40 3940 300 {}
N 4260 40 4320 40 {}
N 3400 550 3400 620 {}
N 3400 620 3720 620 {}
N 3720 620 3940 620 {}
N 3940 620 4260 620 {}
N 4260 620 4260 550 {}
N 3720 360 3720 620 {}
N 3940 360 3940 620 {}
N 3400 620 3340 620 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 1 {name=MB1
L=8
W=10
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MB2
L=8
W=10
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 780 560 0 0 {name=MB6
L=8
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 560 0 0 {name=MB8
L=8
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 540 560 0 0 {name=MB5
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MB3
L=4
W=20
nf=10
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
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=MB4
L=4
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=MB7
L=4
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=MB9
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
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=MTAIL
L=4
W=22
nf=11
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 100 0 1 {name=MTC
L=1
W=6
nf=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 240 0 0 {name=MINA
L=1
W=64
nf=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 240 0 1 {name=MINB
L=1
W=64
nf=16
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 560 0 1 {name=MSA
L=8
W=26
nf=13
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 560 0 0 {name=MSB
L=8
W=26
nf=13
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 380 0 1 {name=MNCA
L=1
W=6
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 380 0 0 {name=MNCB
L=1
W=6
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 1 {name=MPCA
L=0.5
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 220 0 0 {name=MPCB
L=0.5
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 1440 100 0 1 {name=MPSA
L=4
W=30
nf=15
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPSB
L=4
W=30
nf=15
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 160 0 1 {name=MS1N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 160 2 1 {name=MS1P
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 500 2 0 {name=MS2N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 500 0 0 {name=MS2P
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 160 0 1 {name=MS3N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 160 2 1 {name=MS3P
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 500 2 0 {name=MS4N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 500 0 0 {name=MS4P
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4760 160 0 1 {name=MS5N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 160 2 1 {name=MS5P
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4760 500 2 0 {name=MS6N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 500 0 0 {name=MS6P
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 160 0 1 {name=MS7N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 160 2 1 {name=MS7P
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 500 2 0 {name=MS8N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 500 0 0 {name=MS8P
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 330 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3940 330 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 330 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 330 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 300 2 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 300 2 0 {name=l2 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 840 300 2 0 {name=l3 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 760 560 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 300 2 0 {name=l5 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1000 560 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 100 2 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 220 2 0 {name=l8 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1460 380 2 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1460 560 2 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 100 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 220 0 0 {name=l12 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2180 380 0 0 {name=l13 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2180 560 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 220 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 380 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 220 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 380 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 100 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 100 2 0 {name=l20 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2560 160 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 160 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 160 2 0 {name=l23 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2880 160 0 0 {name=l24 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 3160 160 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 160 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 160 2 0 {name=l27 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3480 160 0 0 {name=l28 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2560 500 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 500 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 500 2 0 {name=l31 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2880 500 0 0 {name=l32 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 3160 500 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 500 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 500 2 0 {name=l35 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3480 500 0 0 {name=l36 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 4020 160 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 160 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 160 2 0 {name=l39 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 4340 160 0 0 {name=l40 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 4620 160 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5100 160 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 160 2 0 {name=l43 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 4940 160 0 0 {name=l44 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 4020 500 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 500 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 500 2 0 {name=l47 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 4340 500 0 0 {name=l48 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 4620 500 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5100 500 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 500 2 0 {name=l51 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 4940 500 0 0 {name=l52 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 4900 70 2 0 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2760 590 0 0 {name=l54 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 4900 590 2 0 {name=l55 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 3340 40 0 0 {name=l56 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4320 40 2 0 {name=l57 sig_type=std_logic lab=outn}
C {iopin.sym} -100 0 2 0 {name=p1 lab=vdd}
C {iopin.sym} -100 660 2 0 {name=p2 lab=vss}
C {ipin.sym} 1660 240 0 0 {name=p3 lab=inp}
C {ipin.sym} 1980 240 2 0 {name=p4 lab=inn}
C {opin.sym} 2280 300 0 0 {name=p5 lab=outp}
C {opin.sym} 1360 300 2 0 {name=p6 lab=outn}
C {iopin.sym} 40 260 2 0 {name=p7 lab=ibias}
C {ipin.sym} 2760 70 0 0 {name=p8 lab=vcm}
C {iopin.sym} 3340 620 2 0 {name=p9 lab=vcmfb}
C {ipin.sym} 2900 -60 0 0 {name=p10 lab=phi1}
C {ipin.sym} 3060 -60 0 0 {name=p11 lab=phi1b}
C {ipin.sym} 3220 -60 0 0 {name=p12 lab=phi2}
C {ipin.sym} 3380 -60 0 0 {name=p13 lab=phi2b}
T {BIAS} -100 -160 0 0 0.6 0.6 {}
T {CORE} 1280 -160 0 0 0.6 0.6 {}
T {CMFB} 2520 -160 0 0 0.6 0.6 {}

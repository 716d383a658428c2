.subckt pair vdd vss inp out
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 W=2 nf=1 m=1
.ends

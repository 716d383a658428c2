** netlist that xschem wrote from the drawing at commit 8a887f3 (before the redraw), kept as the reference of tests/test_schematic_netlists.py
.subckt ota_fc vdd vss inp inn outp outn ibias vcm vcmfb phi1 phi1b phi2 phi2b
*.PININFO vdd:B vss:B inp:I inn:I outp:O outn:O ibias:B vcm:I vcmfb:B phi1:I phi1b:I phi2:I phi2b:I
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2 m=1
XMB2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2 m=1
XMB6 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2 m=1
XMB8 vcmref ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2 m=1
XMB5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=4.5 W=1 nf=1 m=1
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=24 nf=1 m=1
XMB4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=24 nf=1 m=1
XMB7 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=9 nf=1 m=1
XMB9 vcmref vcmref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XMTAIL tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=96 nf=4 m=1
XMTC tail vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=2 m=1
XMINA fa inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 m=1
XMINB fb inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 m=1
XMSA fa ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=64 nf=4 m=1
XMSB fb ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=64 nf=4 m=1
XMNCA outn vbnc fa vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 m=1
XMNCB outp vbnc fb vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 m=1
XMPCA outn vbpc pca vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=4 m=1
XMPCB outp vbpc pcb vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=4 m=1
XMPSA pca vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=96 nf=4 m=1
XMPSB pcb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=96 nf=4 m=1
XMS1N vcm phi1 cst_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS1P vcm phi1b cst_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMS2N vcmref phi1 csb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS2P vcmref phi1b csb_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMS3N outp phi2 cst_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS3P outp phi2b cst_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMS4N vcmfb phi2 csb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS4P vcmfb phi2b csb_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMS5N vcm phi1 cst_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS5P vcm phi1b cst_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMS6N vcmref phi1 csb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS6P vcmref phi1b csb_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMS7N outn phi2 cst_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS7P outn phi2b cst_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMS8N vcmfb phi2 csb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMS8P vcmfb phi2b csb_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XCC1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1
XCC2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1
XCSP cst_p csb_p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCSN cst_n csb_n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
.ends

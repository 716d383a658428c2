# test case: sizes for roctane apply
cell = "ota_fc"
ibias_a = 5e-06

[pair]
kind = "pfet_01v8_lvt"
wf = 4
nf = "ten"
l = 1

[tail]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

[cmfb]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

[sink]
kind = "nfet_01v8"
wf = 2
nf = 3
l = 4

[ncas]
kind = "nfet_01v8"
wf = 2
nf = 3
l = 4

[pcas]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

[top]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

[b1]
kind = "nfet_01v8"
wf = 2
nf = 3
l = 4

[b2]
kind = "nfet_01v8"
wf = 2
nf = 3
l = 4

[b6]
kind = "nfet_01v8"
wf = 2
nf = 3
l = 4

[b8]
kind = "nfet_01v8"
wf = 2
nf = 3
l = 4

[b3]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

[b4]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

[b5]
kind = "nfet_01v8"
wf = 2
nf = 3
l = 4

[b7]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

[b9]
kind = "pfet_01v8"
wf = 2
nf = 3
l = 4

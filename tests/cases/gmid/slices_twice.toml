# the same line listed twice
[[slice]]
kind = "nfet_01v8"
process = "ff"
temp = 125
wf = 1
l = 0.15
vsb = 0.2
vds = 0.9

[[slice]]
kind = "nfet_01v8"
process = "ff"
temp = 125
wf = 1.0
l = 0.15
vsb = 0.2
vds = 0.90

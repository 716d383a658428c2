# pfet_01v8_lvt has no model below L = 0.35 um, so its tables start there
[[slice]]
kind = "pfet_01v8_lvt"
process = "ss"
temp = -40
wf = 2
l = 0.15
vsb = 0
vds = 0.6

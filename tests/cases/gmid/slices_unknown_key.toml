# vgs is the axis a slice runs over, not one of its keys
[[slice]]
kind = "pfet_01v8_lvt"
process = "tt"
temp = 27
wf = 4
l = 1
vsb = 0
vds = 0.6
vgs = 0.5

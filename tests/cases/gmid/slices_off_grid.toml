# a drain voltage between two points of the grid
[[slice]]
kind = "pfet_01v8_lvt"
process = "tt"
temp = 27
wf = 4
l = 1
vsb = 0
vds = 0.62

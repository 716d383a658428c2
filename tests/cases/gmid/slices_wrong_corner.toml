# tt is swept at 27 C alone
[[slice]]
kind = "nfet_01v8"
process = "tt"
temp = 125
wf = 1
l = 0.15
vsb = 0
vds = 0.9

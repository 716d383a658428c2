# a kind that the tables do not hold
[[slice]]
kind = "nokit"
process = "tt"
temp = 27
wf = 4
l = 1
vsb = 0
vds = 0.6

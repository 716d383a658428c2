# the good record with one fault: reversed range
[switch.vg]
phase = "phi2"
node = "summing node"
kind = "nfet"
range_v = [0.6, 0.35]
limit_ohm = 700
limit_from = "made up for the test"
width_um = [3.95]
kicked_range_v = [-0.1, 1.0]

[switch.gate]
phase = "phi1d"
node = "inp, inn"
kind = "transmission gate"
range_v = [0.3, 1.45]
limit_ohm = 4000
limit_from = "made up for the test"
width_um = [3.3, 6.6]

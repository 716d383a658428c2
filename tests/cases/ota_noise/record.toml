target = "sdm2"

[int1]
cs_f = 1.6e-12                      # planned, branch gain 0.25 of Ci
ci_f = 6.4e-12
parasitic_f = 5e-13                 # planned, summing node
beta = 0.7529
load_effective_f = 1.929e-12        # the list below plus Ci in series with Cs + Cp
integrating_switches_ohm = 2433     # in series

[int1.load.integrating]             # on each output besides Ci, F
cmfb_f = 1.08e-13
feedforward_f = 8e-14
ota_output_f = 6e-14
wiring_f = 1e-13

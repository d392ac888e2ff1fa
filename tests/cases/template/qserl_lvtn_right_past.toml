# the p diode's lvtn stretched to 0.185 um inside the right edge, the n diode's left alone
cell = "qserl_inv_1"
command = "wells"
findings = ["wells qserl_inv_1 (3.035, 3.205) lvtn (0.265, 2.525)-(3.035, 3.885) is 0.185 um inside the right edge, below the recorded 0.19 um"]

[[edit]]
action = "edge"
layer = "lvtn"
select = [0.3, 2.6, 2.0, 3.8]
edge = "right"
by = 0.9

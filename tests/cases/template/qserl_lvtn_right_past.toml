# the p diode's lvtn stretched to 0.185 um inside the right edge, the n diode's left alone
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (3.035, 3.21) lvtn (1.055, 2.53)-(3.035, 3.89) is 0.185 um inside the right edge, below the recorded 0.19 um",
]

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 2.6, 2.0, 3.8]
edge = "right"
by = 0.11

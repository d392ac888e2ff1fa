# the p diode's lvtn 0.185 um below the top edge
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (1.99, 3.895) lvtn (1.055, 2.53)-(2.925, 3.895) is 0.185 um inside the top edge, below the recorded 0.19 um",
]

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 2.6, 2.0, 3.8]
edge = "top"
by = 0.005

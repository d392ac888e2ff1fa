# the n diode's lvtn 0.185 um above the bottom edge, so a flipped row across VGND breaks lvtn.2
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (1.99, 0.185) lvtn (1.055, 0.185)-(2.925, 1.45) is 0.185 um inside the bottom edge, below the recorded 0.19 um",
]

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 0.2, 2.0, 1.4]
edge = "bottom"
by = -0.005

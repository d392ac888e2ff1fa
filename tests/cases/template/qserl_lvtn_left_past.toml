# both diodes' lvtn stretched left to 0.185 um inside the left edge
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (0.185, 0.82) lvtn (0.185, 0.19)-(2.925, 1.45) is 0.185 um inside the left edge, below the recorded 0.19 um",
    "wells qserl_inv_1 (0.185, 3.21) lvtn (0.185, 2.53)-(2.925, 3.89) is 0.185 um inside the left edge, below the recorded 0.19 um",
]

[[edit]]
action = "edge"
layer = "lvtn"
edge = "left"
by = -0.87

# a gate added between the logic pair, 0.205 um from the left edge
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (0.205, 1.6) gate (0.205, 1.5)-(0.355, 1.7) is 0.205 um from the left edge, below the recorded 0.21 um",
]

[[edit]]
action = "add"
layer = "diff"
box = [0.05, 1.5, 0.6, 1.7]

[[edit]]
action = "add"
layer = "poly"
box = [0.205, 1.45, 0.355, 1.75]

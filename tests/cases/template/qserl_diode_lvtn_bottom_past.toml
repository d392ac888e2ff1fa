# the p diode's lvtn raised to 0.005 um above the bottom edge of both its gates
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (1.675, 3.21) gate (1.5, 2.71)-(1.85, 3.71) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (2.305, 3.21) gate (2.13, 2.71)-(2.48, 3.71) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
]

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 3.0, 1.7, 3.5]
edge = "bottom"
by = 0.185

# the p diode's lvtn raised to 0.005 um above the bottom edge of both its gates
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (0.885, 3.205) gate (0.71, 2.705)-(1.06, 3.705) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (1.515, 3.205) gate (1.34, 2.705)-(1.69, 3.705) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
]

[[edit]]
action = "edge"
layer = "lvtn"
select = [0.5, 3.0, 1.0, 3.5]
edge = "bottom"
by = 0.185

# the n diode's lvtn pulled in to 0.005 um right of its first gate's left edge; the second gate stays under it
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (1.675, 0.82) gate (1.5, 0.37)-(1.85, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
]

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 0.5, 1.7, 1.0]
edge = "left"
by = 0.45

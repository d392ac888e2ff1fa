# the lvtn over the n clamp diode removed, so both of its fingers are standard-threshold gates
cell = "qserl_inv_1"
command = ["grid", "lefdiff", "wells", "rails", "all"]
findings = [
    "wells qserl_inv_1 (1.675, 0.82) gate (1.5, 0.37)-(1.85, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (2.305, 0.82) gate (2.13, 0.37)-(2.48, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (1.675, 0.82) gate (1.5, 0.37)-(1.85, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (2.305, 0.82) gate (2.13, 0.37)-(2.48, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
]

[[edit]]
action = "remove"
layer = "lvtn"
select = [1.2, 0.5, 1.7, 1.0]

# the lvtn over the n clamp diode removed, so both of its fingers are standard-threshold gates
cell = "qserl_inv_1"
command = ["grid", "lefdiff", "wells", "rails", "all"]
findings = [
    "wells qserl_inv_1 (0.885, 0.82) gate (0.71, 0.37)-(1.06, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (1.515, 0.82) gate (1.34, 0.37)-(1.69, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (0.885, 0.82) gate (0.71, 0.37)-(1.06, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
    "wells qserl_inv_1 (1.515, 0.82) gate (1.34, 0.37)-(1.69, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes",
]

[[edit]]
action = "remove"
layer = "lvtn"
select = [0.5, 0.5, 1.0, 1.0]

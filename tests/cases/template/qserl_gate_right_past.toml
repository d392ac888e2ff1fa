# the logic gate column moved to 0.205 um from the right edge
cell = "qserl_inv_1"
command = "wells"
findings = [
    "wells qserl_inv_1 (3.015, 0.87) gate (2.635, 0.37)-(3.015, 1.37) is 0.205 um from the right edge, below the recorded 0.21 um",
    "wells qserl_inv_1 (3.015, 3.205) gate (2.635, 2.705)-(3.015, 3.705) is 0.205 um from the right edge, below the recorded 0.21 um",
]

[[edit]]
action = "edge"
layer = "poly"
select = [2.6, 0.3, 2.8, 3.8]
edge = "right"
by = 0.23

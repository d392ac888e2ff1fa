# the upper row's nwell stops 5 nm short of its well boundary, mirrored to y 6.12 um
command = "wells"
findings = [
    "wells inv_1_x2 (0.69, 6.1175) nwell is missing over (-0.19, 6.115)-(1.57, 6.12); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges, in each of the cell's 2 rows, mirrored in turn; within the 1.27 um reach of the left and right edges",
]

[[edit]]
action = "edge"
layer = "nwell"
select = [0.5, 5.0, 0.9, 6.2]
edge = "top"
by = -0.005

# the upper row's psdm band is cut from x 0.1 to 0.3 um, clear of the diffusion
command = "wells"
findings = [
    "wells inv_1_x2 (0.2, 5.1) psdm is missing over (0.1, 4.08)-(0.3, 6.12); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge, in each of the cell's 2 rows, mirrored in turn; within the 0.38 um reach of the left edge",
]

[[edit]]
action = "remove"
layer = "psdm"
select = [0.5, 5.0, 0.9, 6.2]

[[edit]]
action = "add"
layer = "psdm"
box = [0, 4.08, 0.1, 6.12]

[[edit]]
action = "add"
layer = "psdm"
box = [0.3, 4.08, 1.38, 6.12]

# nwell added along the top edge, which is VGND, in the middle site column
command = "wells"
findings = [
    "wells inv_1_x2 (0.69, 8.03) nwell lies outside its recorded form over (0.46, 7.9)-(0.92, 8.16); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges, in each of the cell's 2 rows, mirrored in turn; within the 1.27 um reach of the left, right and top edges",
    "wells inv_1 (0.23, 0) nwell does not join across the bottom rail (VGND) over an upright inv_1_x2, over (0, 0)-(0.46, 0.26) of a site column",
    "wells inv_1_x2 (0.69, 8.16) nwell does not join across the top rail (VGND) under an upright inv_1, over (0, -0.26)-(0.46, 0) of a site column",
]

[[edit]]
action = "add"
layer = "nwell"
box = [0.46, 7.9, 0.92, 8.16]

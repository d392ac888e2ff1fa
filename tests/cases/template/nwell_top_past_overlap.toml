# the nwell ends 0.195 um below the top edge, 5 nm short of the flipped row's overhang
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (0.69, 4.0775) nwell is missing over (-0.19, 3.885)-(1.57, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left, right and top edges",
    "wells inv_1 (0.23, 4.08) nwell does not join across the top rail (VPWR) under a flipped inv_1, over (0, -0.46)-(0.46, -0.195) of a site column",
    "wells inv_1 (0.23, 4.08) nwell does not join across the top rail (VPWR) under a flipped qserl_inv_1, over (0, -0.46)-(0.46, -0.195) of a site column",
    "wells qserl_inv_1 (0.23, 4.08) nwell does not join across the top rail (VPWR) under a flipped inv_1, over (0, -0.46)-(0.46, 0.19) of a site column",
]

[[edit]]
action = "edge"
layer = "nwell"
edge = "top"
by = -0.385

# an L-shaped hole in the nwell, clear of the side edges and of the top rail's junction strip: a bar from
# (0.5, 2.5) to (0.6, 3.3) um and a foot from (0.6, 2.5) to (0.9, 2.6) um
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (0.7, 2.55) nwell is missing over (0.5, 2.5)-(0.9, 2.6), rectangle 1 of 2 of one piece; the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left and right edges",
    "wells inv_1 (0.55, 2.95) nwell is missing over (0.5, 2.6)-(0.6, 3.3), rectangle 2 of 2 of one piece; the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left, right and top edges",
]

[[edit]]
action = "remove"
layer = "nwell"

[[edit]]
action = "add"
layer = "nwell"
box = [-0.19, 2.04, 1.57, 2.5]

[[edit]]
action = "add"
layer = "nwell"
box = [-0.19, 2.5, 0.5, 4.27]

[[edit]]
action = "add"
layer = "nwell"
box = [0.5, 3.3, 0.6, 4.27]

[[edit]]
action = "add"
layer = "nwell"
box = [0.6, 2.6, 0.9, 4.27]

[[edit]]
action = "add"
layer = "nwell"
box = [0.9, 2.5, 1.57, 4.27]

# an L-shaped piece of nwell below the well boundary, clear of the side edges and of the bottom rail's
# junction strip: a bar from (0.5, 0.8) to (0.6, 1.5) um and a foot from (0.6, 0.8) to (0.9, 0.9) um
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (0.7, 0.85) nwell lies outside its recorded form over (0.5, 0.8)-(0.9, 0.9), rectangle 1 of 2 of one piece; the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left, right and bottom edges",
    "wells inv_1 (0.55, 1.2) nwell lies outside its recorded form over (0.5, 0.9)-(0.6, 1.5), rectangle 2 of 2 of one piece; the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left, right and bottom edges",
]

[[edit]]
action = "add"
layer = "nwell"
box = [0.5, 0.8, 0.6, 1.5]

[[edit]]
action = "add"
layer = "nwell"
box = [0.6, 0.8, 0.9, 0.9]

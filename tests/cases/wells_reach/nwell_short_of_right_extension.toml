# nwell 5 nm short of its extension past the right edge; a wide cell still holds the form exactly there
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.785, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.04, 4.6, 4.08],
]
findings = [
    "wells probe (4.7875, 3.155) nwell is missing over (4.785, 2.04)-(4.79, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the right and top edges",
]

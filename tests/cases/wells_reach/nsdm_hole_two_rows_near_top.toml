# two rows; an nsdm hole in the mirrored upper row whose top is 0.375 um below the cell's top edge
size = [4.6, 8.16]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 6.12],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["nsdm", 0, 6.12, 4.6, 7.4],
    ["nsdm", 0, 7.785, 4.6, 8.16],
    ["nsdm", 0, 7.4, 2.0, 7.785],
    ["nsdm", 2.6, 7.4, 4.6, 7.785],
    ["psdm", 0, 2.04, 4.6, 6.12],
]
findings = [
    "wells probe (2.3, 7.5925) nsdm is missing over (2, 7.4)-(2.6, 7.785); the recorded band runs from y 0 to 2.04 um from side edge to side edge, in each of the cell's 2 rows, mirrored in turn; within the 0.38 um reach of the top edge",
]

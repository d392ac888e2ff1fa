# a psdm hole whose top is 0.375 um below the top edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.04, 4.6, 3.3],
    ["psdm", 0, 3.705, 4.6, 4.08],
    ["psdm", 0, 3.3, 2.0, 3.705],
    ["psdm", 2.6, 3.3, 4.6, 3.705],
]
findings = [
    "wells probe (2.3, 3.5025) psdm is missing over (2, 3.3)-(2.6, 3.705); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge; within the 0.38 um reach of the top edge",
]

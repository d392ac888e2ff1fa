# an nsdm hole whose bottom is 0.375 um above the bottom edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 0.375],
    ["nsdm", 0, 0.8, 4.6, 2.04],
    ["nsdm", 0, 0.375, 2.0, 0.8],
    ["nsdm", 2.6, 0.375, 4.6, 0.8],
    ["psdm", 0, 2.04, 4.6, 4.08],
]
findings = [
    "wells probe (2.3, 0.5875) nsdm is missing over (2, 0.375)-(2.6, 0.8); the recorded band runs from y 0 to 2.04 um from side edge to side edge; within the 0.38 um reach of the bottom edge",
]

# the notch 0.375 um from the right edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.3, 4.6, 4.08],
    ["psdm", 0, 2.04, 3.625, 2.3],
    ["psdm", 4.225, 2.04, 4.6, 2.3],
]
findings = [
    "wells probe (3.925, 2.17) psdm is missing over (3.625, 2.04)-(4.225, 2.3); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge; within the 0.38 um reach of the right edge",
]

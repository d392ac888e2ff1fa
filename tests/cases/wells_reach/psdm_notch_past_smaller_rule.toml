# a psdm notch 0.2 um from the left edge, past n/psdm.5a (0.125 um) but inside psdm.1 (0.38 um)
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.3, 4.6, 4.08],
    ["psdm", 0, 2.04, 0.2, 2.3],
    ["psdm", 0.8, 2.04, 4.6, 2.3],
]
findings = [
    "wells probe (0.5, 2.17) psdm is missing over (0.2, 2.04)-(0.8, 2.3); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge; within the 0.38 um reach of the left edge",
]

# the interior notch moved to 0.375 um from the left edge, 5 nm inside the 0.38 um reach
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.3, 4.6, 4.08],
    ["psdm", 0, 2.04, 0.375, 2.3],
    ["psdm", 0.975, 2.04, 4.6, 2.3],
]
findings = [
    "wells probe (0.675, 2.17) psdm is missing over (0.375, 2.04)-(0.975, 2.3); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge; within the 0.38 um reach of the left edge",
]

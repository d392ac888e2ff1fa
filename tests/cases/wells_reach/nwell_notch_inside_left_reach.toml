# the nwell notch 1.265 um from the left edge, 5 nm inside nwell.2a
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.3, 4.79, 4.27],
    ["nwell", -0.19, 2.04, 1.265, 2.3],
    ["nwell", 1.865, 2.04, 4.79, 2.3],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.04, 4.6, 4.08],
]
findings = [
    "wells probe (1.565, 2.17) nwell is missing over (1.265, 2.04)-(1.865, 2.3); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left edge",
]

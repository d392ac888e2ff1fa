# VPB's well port lies inside the nwell but on LAYER pwell
command = "lefdiff"
findings = [
    "lefdiff probe (0.6, 2.04) pwell port of VPB over 0.2 x 0.16 um belongs on nwell, because the tech file records VPB inside nwell",
]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["nwell", -0.19, 2.04, 1.57, 4.27],
]
labels = [["nwell.label", "VPB", 0.7, 2.1]]

[lef]
size = [1.38, 4.08]
pins = { VPB = [["pwell", 0.6, 2.04, 0.8, 2.2]] }


# VNB's well port lies outside the nwell but on LAYER nwell
command = "lefdiff"
findings = [
    "lefdiff probe (0.6, 1.9) nwell port of VNB over 0.2 x 0.14 um belongs on pwell, because the tech file records VNB outside nwell",
]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["nwell", -0.19, 2.04, 1.57, 4.27],
]
labels = [["pwell.label", "VNB", 0.7, 2]]

[lef]
size = [1.38, 4.08]
pins = { VNB = [["nwell", 0.6, 1.9, 0.8, 2.04]] }


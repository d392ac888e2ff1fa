# VPB's well port ends exactly at the bottom of the nwell
command = "lefdiff"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["nwell", -0.19, 2.04, 1.57, 4.27],
]
labels = [["nwell.label", "VPB", 0.7, 2.1]]

[lef]
size = [1.38, 4.08]
pins = { VPB = [["nwell", 0.6, 2.04, 0.8, 2.2]] }

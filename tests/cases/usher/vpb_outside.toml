# VPB's well port and label moved below the nwell
command = "lefdiff"
findings = ["lefdiff probe (0.6, 1.5) nwell port of VPB reaches outside nwell over 0.2 x 0.2 um"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["nwell", -0.19, 2.04, 1.57, 4.27],
]
labels = [["nwell.label", "VPB", 0.7, 1.6]]

[lef]
size = [1.38, 4.08]
pins = { VPB = [["nwell", 0.6, 1.5, 0.8, 1.7]] }

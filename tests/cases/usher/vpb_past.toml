# VPB's well port reaches 0.005 um below the nwell
command = "lefdiff"
findings = ["lefdiff probe (0.6, 2.035) nwell port of VPB reaches outside nwell over 0.2 x 0.005 um"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["nwell", -0.19, 2.04, 1.57, 4.27],
]
labels = [["nwell.label", "VPB", 0.7, 2.1]]

[lef]
size = [1.38, 4.08]
pins = { VPB = [["nwell", 0.6, 2.035, 0.8, 2.2]] }

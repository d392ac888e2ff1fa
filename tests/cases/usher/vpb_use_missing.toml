# VPB's LEF pin states no USE, as one pin of the kit's sky130_fd_sc_hdll LEF does
command = "lefdiff"
findings = ["lefdiff probe (0.7, 2.12) supply pin VPB has no USE in the LEF, where the tech file records USE POWER"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["nwell", -0.19, 2.04, 1.57, 4.27],
]
labels = [["nwell.label", "VPB", 0.7, 2.1]]

[lef]
size = [1.38, 4.08]
use = { VPB = "" }
pins = { VPB = [["nwell", 0.6, 2.04, 0.8, 2.2]] }

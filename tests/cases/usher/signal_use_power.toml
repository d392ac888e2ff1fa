# a signal pin marked USE POWER, which the tech file names as no supply
command = "lefdiff"
findings = ["lefdiff probe (0.69, 2) pin A is USE POWER in the LEF, but the tech file records no supply of that name"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
use = { A = "POWER" }
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

# VGND's LEF pin is marked USE POWER, where the tech file records VGND as a ground pin
command = "lefdiff"
findings = ["lefdiff probe (0.69, 0) supply pin VGND has USE POWER in the LEF, where the tech file records USE GROUND"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["met1", 0, -0.24, 1.38, 0.24],
    ["met1", 0, 3.84, 1.38, 4.32],
]
labels = [
    ["met1.label", "VGND", 0.69, 0],
    ["met1.label", "VPWR", 0.69, 4.08],
]

[lef]
size = [1.38, 4.08]
use = { VGND = "POWER" }
pins = { VGND = [["met1", 0, -0.24, 1.38, 0.24]], VPWR = [["met1", 0, 3.84, 1.38, 4.32]] }

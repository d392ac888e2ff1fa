# a signal pin marked USE CLOCK, as the kit marks CLK and GATE, is not a supply pin
command = "lefdiff"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
use = { A = "CLOCK" }
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

# a label B on the internal strip, which has OBS and no pin
command = "lefdiff"
findings = ["lefdiff probe (1.15, 2) label B on li1 names no LEF pin"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["li1", 1.065, 0.5, 1.235, 3.5],
]
labels = [["li1.label", "A", 0.69, 2], ["li1.label", "B", 1.15, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }
obs = [["li1", 1.065, 0.5, 1.235, 3.5]]

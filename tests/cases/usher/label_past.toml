# A's label on its li1 0.005 um above the port, where OBS covers the li1
command = "lefdiff"
findings = ["lefdiff probe (0.69, 3.005) label A on li1 lies outside the li1 port of A"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3.2],
]
labels = [["li1.label", "A", 0.69, 3.005]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }
obs = [["li1", 0.605, 3, 0.775, 3.2]]

# A's label on the top edge of its port
command = "lefdiff"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3.2],
]
labels = [["li1.label", "A", 0.69, 3]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }
obs = [["li1", 0.605, 3, 0.775, 3.2]]

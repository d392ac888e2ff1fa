# LEF SIZE 0.005 um wider than the prBoundary
command = "lefdiff"
findings = ["lefdiff probe (0, 0) LEF SIZE 1.385 x 4.08 um at (0, 0) differs from the boundary (235/4) 1.38 x 4.08 um at (0, 0)"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.385, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

# A's port over its li1 with no label in the layout, reported at the port's centre
command = "lefdiff"
findings = ["lefdiff probe (0.69, 2) pin A has no label in the layout"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

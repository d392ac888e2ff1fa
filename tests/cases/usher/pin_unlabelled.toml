# A's port over its li1 with no label in the layout
command = "lefdiff"
findings = ["lefdiff probe (0, 0) pin A has no label in the layout"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

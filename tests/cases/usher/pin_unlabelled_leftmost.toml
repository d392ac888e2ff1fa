# no label for A, whose two li1 rectangles start at one height; the left one is the taller
command = "lefdiff"
findings = ["lefdiff probe (0.69, 2.25) pin A has no label in the layout"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3.5],
    ["li1", 1.065, 1, 1.235, 3],
]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 1.065, 1, 1.235, 3], ["li1", 0.605, 1, 0.775, 3.5]] }

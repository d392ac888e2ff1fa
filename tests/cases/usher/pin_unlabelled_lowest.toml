# no label for A, whose met1 rectangle starts lower and further right than its li1 one
command = "lefdiff"
findings = ["lefdiff probe (1.15, 1.75) pin A has no label in the layout"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["met1", 1.065, 0.5, 1.235, 3],
]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3], ["met1", 1.065, 0.5, 1.235, 3]] }

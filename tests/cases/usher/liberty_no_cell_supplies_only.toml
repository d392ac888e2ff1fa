# a cell of supplies alone that the Liberty does not hold, as the kit's fill and tap cells
command = "lefdiff"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["met1", 0, 3.84, 1.38, 4.32],
]
labels = [["met1.label", "VPWR", 0.69, 4.08]]

[lef]
size = [1.38, 4.08]
pins = { VPWR = [["met1", 0, 3.84, 1.38, 4.32]] }

[liberty]
cell = "other"

# A's strip on track 1 and 0.005 um shorter than it is wide
command = "grid"
findings = ["grid probe (0.605, 1) pin A holds no li1 strip 0.17 um wide and as tall anywhere"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 1.165],
]
labels = [["li1.label", "A", 0.69, 1.1]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 1.165]] }

# the same poly box with its left edge on the grid
command = "grid"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["poly", 0.3, 0.5, 0.45, 0.8],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

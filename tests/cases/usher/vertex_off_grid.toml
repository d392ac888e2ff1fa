# a poly box whose left edge is 0.001 um off the grid
command = "grid"
findings = ["grid probe (0.301, 0.5) 2 vertices of layer 66/20 off the 0.005 um grid, this one x by 0.001 um"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["poly", 0.301, 0.5, 0.45, 0.8],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

# LEF SIZE 0.005 um wider than three sites, over a whole prBoundary
command = "grid"
findings = ["grid probe (1.385, 4.08) LEF SIZE width 1.385 um is not a whole number of 0.46 um sites (0.005 um over 3)"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.385, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }

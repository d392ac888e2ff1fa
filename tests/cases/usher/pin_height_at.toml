# A's strip on track 1 and exactly as tall as it is wide
command = "grid"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 1.17],
]
labels = [["li1.label", "A", 0.69, 1.1]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 1.17]] }

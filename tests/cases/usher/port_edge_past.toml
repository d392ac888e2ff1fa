# A's port reaches 0.005 um above its drawn li1
command = "lefdiff"
findings = ["lefdiff probe (0.605, 3) li1 port of A lies off the drawn li1 of net A over 0.17 x 0.005 um"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3.005]] }

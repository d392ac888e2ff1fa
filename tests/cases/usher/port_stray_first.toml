# A's port overhangs its li1 by 0.01 um at the top and 0.005 um at the bottom
command = "lefdiff"
findings = ["lefdiff probe (0.605, 0.995) li1 port of A lies off the drawn li1 of net A over 0.17 x 0.005 um (first of 2 pieces)"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 2, 0.775, 3.01], ["li1", 0.605, 0.995, 0.775, 2]] }

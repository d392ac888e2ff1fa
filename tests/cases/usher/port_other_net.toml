# A's port drawn over Y's li1, which lies beside A's own
command = "lefdiff"
findings = ["lefdiff probe (1.065, 1) li1 port of A lies off the drawn li1 of net A over 0.17 x 2 um"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["li1", 1.065, 1, 1.235, 3],
]
labels = [["li1.label", "A", 0.69, 2], ["li1.label", "Y", 1.15, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3], ["li1", 1.065, 1, 1.235, 3]], Y = [["li1", 1.065, 1, 1.235, 3]] }

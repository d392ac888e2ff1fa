# the same met1 port with no mcon under it, so it is on no net of A
command = "lefdiff"
findings = ["lefdiff probe (0.2, 1.555) met1 port of A lies off the drawn met1 of net A over 1 x 0.29 um"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["met1", 0.2, 1.555, 1.2, 1.845],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3], ["met1", 0.2, 1.555, 1.2, 1.845]] }

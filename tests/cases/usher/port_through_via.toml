# A labelled on li1, its port on met1 joined to the li1 by an mcon
command = "lefdiff"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["mcon", 0.605, 1.615, 0.775, 1.785],
    ["met1", 0.2, 1.555, 1.2, 1.845],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3], ["met1", 0.2, 1.555, 1.2, 1.845]] }

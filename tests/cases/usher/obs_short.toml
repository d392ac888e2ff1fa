# OBS stops 0.005 um short of the internal strip's top
command = "lefdiff"
findings = ["lefdiff probe (1.065, 3.495) li1 under no port, 0.17 x 0.005 um, is not covered by OBS"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
    ["li1", 1.065, 0.5, 1.235, 3.5],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }
obs = [["li1", 1.065, 0.5, 1.235, 3.495]]

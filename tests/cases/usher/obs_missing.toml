# an internal li1 strip with no OBS over it
command = "lefdiff"
findings = ["lefdiff probe (1.065, 0.5) li1 under no port, 0.17 x 3 um, is not covered by OBS"]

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

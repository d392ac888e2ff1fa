# A in two pieces, 0.02 um off track 0 and 0.01 um off track 1
command = "grid"
findings = ["grid probe (0.69, 2.5) pin A holds no li1 strip 0.17 um wide centred on a track; the nearest fits 0.01 um from the track at x = 0.69"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.165, 1, 0.335, 2],
    ["li1", 0.615, 2.5, 0.785, 3.5],
]
labels = [["li1.label", "A", 0.7, 3]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.165, 1, 0.335, 2], ["li1", 0.615, 2.5, 0.785, 3.5]] }

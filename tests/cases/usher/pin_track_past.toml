# A's li1 strip centred 0.005 um right of track 1
command = "grid"
findings = ["grid probe (0.69, 1) pin A holds no li1 strip 0.17 um wide centred on a track; the nearest fits 0.005 um from the track at x = 0.69"]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.61, 1, 0.78, 3],
]
labels = [["li1.label", "A", 0.695, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.61, 1, 0.78, 3]] }

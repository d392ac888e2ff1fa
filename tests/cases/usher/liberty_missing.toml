# the Liberty that the tech file names is not in the library folder
command = "lefdiff"
exit = 2
error = "no Liberty file at"

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.375, 1, 0.545, 3],
    ["li1", 0.835, 1, 1.005, 3],
    ["met1", 0, 3.84, 1.38, 4.32],
]
labels = [["li1.label", "A", 0.46, 2], ["li1.label", "Y", 0.92, 2], ["met1.label", "VPWR", 0.69, 4.08]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.375, 1, 0.545, 3]], Y = [["li1", 0.835, 1, 1.005, 3]], VPWR = [["met1", 0, 3.84, 1.38, 4.32]] }

[liberty]
absent = true

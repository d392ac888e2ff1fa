# an unparsed statement inside the MACRO
command = "lefdiff"
exit = 2
miss = "KLayout's LEF reader skips an unknown statement inside a MACRO without a warning, so usher reads the macro as if the line were absent and exits 0"

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.605, 1, 0.775, 3],
]
labels = [["li1.label", "A", 0.69, 2]]

[lef]
size = [1.38, 4.08]
pins = { A = [["li1", 0.605, 1, 0.775, 3]] }
statements = ["FOO bar ;"]

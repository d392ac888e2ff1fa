# an unparsed statement inside the MACRO, at line 18 of the probe's LEF
command = "lefdiff"
exit = 2
error = "probe.lef line 18, token FOO: Si2 LEF parser error LEFPARS-1"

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

# a psdm hole whose top is 0.38 um below the top edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.04, 4.6, 3.3],
    ["psdm", 0, 3.7, 4.6, 4.08],
    ["psdm", 0, 3.3, 2.0, 3.7],
    ["psdm", 2.6, 3.3, 4.6, 3.7],
]
findings = []

# nsdm raised into the psdm band over 0.6 um in the middle of the cell, 1.78 um below the top edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["nsdm", 2.0, 2.04, 2.6, 2.3],
    ["psdm", 0, 2.3, 4.6, 4.08],
    ["psdm", 0, 2.04, 2.0, 2.3],
    ["psdm", 2.6, 2.04, 4.6, 2.3],
]
findings = []

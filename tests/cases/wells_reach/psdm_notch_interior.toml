# a psdm notch at the well boundary, 2 um from both side edges and 2.04 um from the bottom edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.3, 4.6, 4.08],
    ["psdm", 0, 2.04, 2.0, 2.3],
    ["psdm", 2.6, 2.04, 4.6, 2.3],
]
findings = []

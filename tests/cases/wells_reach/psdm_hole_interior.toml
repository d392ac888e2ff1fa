# a psdm hole 2 um from both side edges and 0.88 um below the top edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.04, 4.6, 2.8],
    ["psdm", 0, 3.2, 4.6, 4.08],
    ["psdm", 0, 2.8, 2.0, 3.2],
    ["psdm", 2.6, 2.8, 4.6, 3.2],
]
findings = []

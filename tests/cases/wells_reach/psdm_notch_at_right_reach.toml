# the notch 0.38 um from the right edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.3, 4.6, 4.08],
    ["psdm", 0, 2.04, 3.62, 2.3],
    ["psdm", 4.22, 2.04, 4.6, 2.3],
]
findings = []

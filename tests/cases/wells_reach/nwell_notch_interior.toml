# an nwell notch at the well boundary, farther than the 1.27 um reach from every edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.3, 4.79, 4.27],
    ["nwell", -0.19, 2.04, 2.0, 2.3],
    ["nwell", 2.6, 2.04, 4.79, 2.3],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.04, 4.6, 4.08],
]
findings = []

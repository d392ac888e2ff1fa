# an nsdm hole whose bottom is 0.38 um above the bottom edge
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 0.38],
    ["nsdm", 0, 0.8, 4.6, 2.04],
    ["nsdm", 0, 0.38, 2.0, 0.8],
    ["nsdm", 2.6, 0.38, 4.6, 0.8],
    ["psdm", 0, 2.04, 4.6, 4.08],
]
findings = []

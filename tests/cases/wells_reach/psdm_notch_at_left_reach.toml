# the notch 0.38 um from the left edge, exactly at the reach, leaves a strip of psdm.2 width and is clean
size = [4.6, 4.08]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 4.27],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["psdm", 0, 2.3, 4.6, 4.08],
    ["psdm", 0, 2.04, 0.38, 2.3],
    ["psdm", 0.98, 2.04, 4.6, 2.3],
]
findings = []

# two rows, the upper mirrored; a psdm hole across the row edge at y 4.08 um, which meets no neighbour
size = [4.6, 8.16]
boxes = [
    ["nwell", -0.19, 2.04, 4.79, 6.12],
    ["nsdm", 0, 0, 4.6, 2.04],
    ["nsdm", 0, 6.12, 4.6, 8.16],
    ["psdm", 0, 2.04, 4.6, 3.9],
    ["psdm", 0, 4.3, 4.6, 6.12],
    ["psdm", 0, 3.9, 2.0, 4.3],
    ["psdm", 2.6, 3.9, 4.6, 4.3],
]
findings = []

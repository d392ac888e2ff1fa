# the LEF pins of PC and PCB state no USE, so nothing marks them as power or ground pins
command = "rails"
findings = [
    "rails probe (0.69, 0.51) the LEF pin PCB is not a power or ground pin",
    "rails probe (0.69, 3.57) the LEF pin PC is not a power or ground pin",
]

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["met1", 0, -0.24, 1.38, 0.24],
    ["met1", 0, 3.84, 1.38, 4.32],
    ["met2", 0, 0.37, 1.38, 0.65],
    ["met2", 0, 3.43, 1.38, 3.71],
]
labels = [
    ["met1.label", "VGND", 0.69, 0],
    ["met1.label", "VPWR", 0.69, 4.08],
    ["met2.label", "PCB", 0.69, 0.51],
    ["met2.label", "PC", 0.69, 3.57],
]

[lef]
size = [1.38, 4.08]
use = { PCB = "", PC = "" }
pins = { VGND = [["met1", 0, -0.24, 1.38, 0.24]], VPWR = [["met1", 0, 3.84, 1.38, 4.32]], PCB = [["met2", 0, 0.37, 1.38, 0.65]], PC = [["met2", 0, 3.43, 1.38, 3.71]] }

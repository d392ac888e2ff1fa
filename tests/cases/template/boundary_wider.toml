# the boundary is 5 nm wider than three sites, so the bands and rails stop short of it
cell = "inv_1"
command = ["grid", "wells", "rails"]
findings = [
    "grid inv_1 (1.385, 4.08) boundary (235/4) width 1.385 um is not a whole number of 0.46 um sites (0.005 um over 3)",
    "wells inv_1 (1.5725, 3.155) nwell is missing over (1.57, 2.04)-(1.575, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the right and top edges",
    "wells inv_1 (1.3825, 1.02) nsdm is missing over (1.38, 0)-(1.385, 2.04); the recorded band runs from y 0 to 2.04 um from side edge to side edge; within the 0.38 um reach of the right and bottom edges",
    "wells inv_1 (1.3825, 3.06) psdm is missing over (1.38, 2.04)-(1.385, 4.08); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge; within the 0.38 um reach of the right and top edges",
    "rails inv_1 (1.3825, 0) supply rail VGND is missing over (1.38, -0.24)-(1.385, 0.24); the recorded met1 rail runs from y -0.24 to 0.24 um across the cell",
    "rails inv_1 (1.3825, 4.08) supply rail VPWR is missing over (1.38, 3.84)-(1.385, 4.32); the recorded met1 rail runs from y 3.84 to 4.32 um across the cell",
    "rails inv_1 (1.3825, 0.51) power clock PCB is missing over (1.38, 0.37)-(1.385, 0.65); the recorded met2 rail runs from y 0.37 to 0.65 um across the cell",
    "rails inv_1 (1.3825, 0.51) the LEF port of PCB leaves (1.38, 0.37)-(1.385, 0.65) of its rail uncovered",
    "rails inv_1 (1.3825, 3.57) power clock PC is missing over (1.38, 3.43)-(1.385, 3.71); the recorded met2 rail runs from y 3.43 to 3.71 um across the cell",
    "rails inv_1 (1.3825, 3.57) the LEF port of PC leaves (1.38, 3.43)-(1.385, 3.71) of its rail uncovered",
]

[[edit]]
action = "edge"
layer = "prBoundary"
purpose = "boundary"
edge = "right"
by = 0.005

# the upper row's PCB rail on met2, mirrored to y 7.51 to 7.79 um, stops 5 nm short of the right edge
command = "rails"
findings = [
    "rails inv_1_x2 (1.3775, 7.65) power clock PCB is missing over (1.375, 7.51)-(1.38, 7.79); the recorded met2 rail runs from y 7.51 to 7.79 um across the cell",
]

[[edit]]
action = "edge"
layer = "met2"
select = [0.5, 7.6, 0.9, 7.7]
edge = "right"
by = -0.005

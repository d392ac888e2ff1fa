# the VGND rail sits 5 nm below the bottom edge
cell = "inv_1"
command = "rails"
findings = [
    "rails inv_1 (0.69, 0.2375) supply rail VGND is missing over (0, 0.235)-(1.38, 0.24); the recorded met1 rail runs from y -0.24 to 0.24 um across the cell",
    "rails inv_1 (0.69, -0.005) supply rail VGND runs from y -0.245 to 0.235 um, not the recorded -0.24 to 0.24 um",
]

[[edit]]
action = "move"
layer = "met1"
select = [0, -0.1, 1.38, 0.1]
dy = -0.005

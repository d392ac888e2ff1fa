# the PC rail sits 5 nm above its met1 track
cell = "inv_1"
command = "rails"
findings = [
    "rails inv_1 (0.69, 3.4325) power clock PC is missing over (0, 3.43)-(1.38, 3.435); the recorded met2 rail runs from y 3.43 to 3.71 um across the cell",
    "rails inv_1 (0.69, 3.575) power clock PC runs from y 3.435 to 3.715 um, not the recorded 3.43 to 3.71 um",
]

[[edit]]
action = "move"
layer = "met2"
select = [0, 3.5, 1.38, 3.6]
dy = 0.005

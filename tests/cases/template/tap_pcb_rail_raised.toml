# the PCB rail of the tap cell sits 5 nm above its met1 track
cell = "tapvpwrvgnd_1"
command = "rails"
findings = [
    "rails tapvpwrvgnd_1 (0.23, 0.3725) power clock PCB is missing over (0, 0.37)-(0.46, 0.375); the recorded met2 rail runs from y 0.37 to 0.65 um across the cell",
    "rails tapvpwrvgnd_1 (0.23, 0.515) power clock PCB runs from y 0.375 to 0.655 um, not the recorded 0.37 to 0.65 um",
]

[[edit]]
action = "move"
layer = "met2"
select = [0, 0.4, 0.46, 0.6]
dy = 0.005

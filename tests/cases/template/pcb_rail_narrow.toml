# the PCB rail is 5 nm narrower at the top
cell = "inv_1"
command = "rails"
findings = [
    "rails inv_1 (0.69, 0.6475) power clock PCB is missing over (0, 0.645)-(1.38, 0.65); the recorded met2 rail runs from y 0.37 to 0.65 um across the cell",
    "rails inv_1 (0.69, 0.5075) power clock PCB runs from y 0.37 to 0.645 um, not the recorded 0.37 to 0.65 um",
]

[[edit]]
action = "edge"
layer = "met2"
select = [0, 0.4, 1.38, 0.6]
edge = "top"
by = -0.005

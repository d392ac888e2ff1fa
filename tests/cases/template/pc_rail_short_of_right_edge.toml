# the PC rail stops 5 nm short of the right edge
cell = "inv_1"
command = "rails"
findings = ["rails inv_1 (1.3775, 3.57) power clock PC is missing over (1.375, 3.43)-(1.38, 3.71); the recorded met2 rail runs from y 3.43 to 3.71 um across the cell"]

[[edit]]
action = "edge"
layer = "met2"
select = [0, 3.5, 1.38, 3.6]
edge = "right"
by = -0.005

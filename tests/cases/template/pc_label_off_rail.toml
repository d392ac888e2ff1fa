# the PC label sits 0.3 um below its rail
cell = "inv_1"
command = "rails"
findings = [
    "rails inv_1 (0.69, 3.57) no PC label on met2 over its rail",
    "rails inv_1 (0.69, 3.27) PC label on met2 lies off its rail",
]

[[edit]]
action = "move"
layer = "met2"
purpose = "label"
text = "PC"
dy = -0.3

# the PC label sits on the VPWR rail, with the PC rail itself in place
cell = "inv_1"
command = "rails"
findings = [
    "rails inv_1 (0.69, 3.57) no PC label on met2 over its rail",
    "rails inv_1 (0.69, 4.08) PC label on met2 lies on the VPWR rail",
]

[[edit]]
action = "move"
layer = "met2"
purpose = "label"
text = "PC"
dy = 0.51

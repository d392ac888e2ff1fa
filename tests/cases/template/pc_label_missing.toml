# the PC rail carries no label
cell = "inv_1"
command = "rails"
findings = ["rails inv_1 (0.69, 3.57) no PC label on met2 over its rail"]

[[edit]]
action = "remove"
layer = "met2"
purpose = "label"
text = "PC"

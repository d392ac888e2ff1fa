# a tap shape makes inv_1 a tap cell, whose bands must be swapped
cell = "inv_1"

[[edit]]
action = "add"
layer = "tap"
box = [0.1, 1.2, 0.27, 1.4]

[[expect]]
rule = "nsdm.band"
at = [0.69, 1.02]

[[expect]]
rule = "nsdm.band"
at = [0.69, 3.06]

[[expect]]
rule = "psdm.band"
at = [0.69, 1.02]

[[expect]]
rule = "psdm.band"
at = [0.69, 3.06]

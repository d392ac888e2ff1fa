# a tap cell drawn with the normal bands
cell = "tapvpwrvgnd_1"

[[edit]]
action = "remove"
layer = "nsdm"

[[edit]]
action = "remove"
layer = "psdm"

[[edit]]
action = "add"
layer = "nsdm"
box = [0, 0, 0.46, 2.04]

[[edit]]
action = "add"
layer = "psdm"
box = [0, 2.04, 0.46, 4.08]

[[expect]]
rule = "nsdm.band"
at = [0.23, 1.02]

[[expect]]
rule = "nsdm.band"
at = [0.23, 3.06]

[[expect]]
rule = "psdm.band"
at = [0.23, 1.02]

[[expect]]
rule = "psdm.band"
at = [0.23, 3.06]

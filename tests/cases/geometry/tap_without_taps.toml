# without its taps the tap cell is held to the normal bands
cell = "tapvpwrvgnd_1"

[[edit]]
action = "remove"
layer = "tap"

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

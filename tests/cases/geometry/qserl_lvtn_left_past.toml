# both diodes' lvtn 0.185 um inside the left edge
cell = "qserl_inv_1"

[[edit]]
action = "edge"
layer = "lvtn"
edge = "left"
by = -0.08

[[expect]]
rule = "lvtn.inset"
at = [0.185, 0.82]

[[expect]]
rule = "lvtn.inset"
at = [0.185, 3.205]

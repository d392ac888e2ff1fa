# the n diode's lvtn 0.185 um above the bottom edge, so a flipped row across VGND breaks lvtn.2
cell = "qserl_inv_1"

[[edit]]
action = "edge"
layer = "lvtn"
select = [0.3, 0.2, 2.0, 1.4]
edge = "bottom"
by = -0.005

[[expect]]
rule = "lvtn.inset"
at = [1.2, 0.185]

# the p diode's lvtn 0.185 um below the top edge
cell = "qserl_inv_1"

[[edit]]
action = "edge"
layer = "lvtn"
select = [0.3, 2.6, 2.0, 3.8]
edge = "top"
by = 0.01

[[expect]]
rule = "lvtn.inset"
at = [1.2, 3.895]

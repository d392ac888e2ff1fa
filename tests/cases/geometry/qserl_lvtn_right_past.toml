# the p diode's lvtn stretched to 0.185 um inside the right edge, the n diode's left alone
cell = "qserl_inv_1"

[[edit]]
action = "edge"
layer = "lvtn"
select = [0.3, 2.6, 2.0, 3.8]
edge = "right"
by = 0.9

[[expect]]
rule = "lvtn.inset"
at = [3.035, 3.205]

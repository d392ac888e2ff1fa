# the logic gate column moved to 0.205 um from the right edge
cell = "qserl_inv_1"

[[edit]]
action = "edge"
layer = "poly"
select = [2.6, 0.3, 2.8, 3.8]
edge = "right"
by = 0.23

[[expect]]
rule = "gate.edge"
within = [3.015, 0, 3.015, 2.04]

[[expect]]
rule = "gate.edge"
within = [3.015, 2.04, 3.015, 4.08]

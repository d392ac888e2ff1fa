# the p diode's lvtn 0.185 um below the top edge
cell = "qserl_inv_1"
command = "wells"
findings = ["wells qserl_inv_1 (1.2, 3.895) lvtn (0.265, 2.525)-(2.135, 3.895) is 0.185 um inside the top edge, below the recorded 0.19 um"]

[[edit]]
action = "edge"
layer = "lvtn"
select = [0.3, 2.6, 2.0, 3.8]
edge = "top"
by = 0.01

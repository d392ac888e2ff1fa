# the VPWR rail is 5 nm wider at the top
cell = "inv_1"
command = "rails"
findings = ["rails inv_1 (0.69, 4.0825) supply rail VPWR runs from y 3.84 to 4.325 um, not the recorded 3.84 to 4.32 um"]

[[edit]]
action = "edge"
layer = "met1"
select = [0, 4.0, 1.38, 4.1]
edge = "top"
by = 0.005

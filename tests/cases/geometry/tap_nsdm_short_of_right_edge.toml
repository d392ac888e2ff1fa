# the swapped nsdm above the well strip stops 5 nm short of the right edge
cell = "tapvpwrvgnd_1"

[[edit]]
action = "edge"
layer = "nsdm"
select = [0, 2.5, 0.46, 4.08]
edge = "right"
by = -0.005

[[expect]]
rule = "nsdm.band"
at = [0.4575, 3.06]

[[expect]]
rule = "implant.cover"
at = [0.4575, 3.06]

# the nsdm strip kept at the VGND edge is 5 nm below nsdm.2, psdm fills the rest
cell = "tapvpwrvgnd_1"

[[edit]]
action = "edge"
layer = "nsdm"
select = [0, 0, 0.46, 0.1]
edge = "top"
by = -0.005

[[edit]]
action = "edge"
layer = "psdm"
select = [0, 0.5, 0.46, 1.0]
edge = "bottom"
by = -0.005

[[expect]]
rule = "nsdm.band"
at = [0.23, 0.3775]

[[expect]]
rule = "psdm.band"
at = [0.23, 0.3775]

# the nsdm strip kept at the VGND edge is 5 nm short of nsdm.2, and psdm fills the rest
cell = "tapvpwrvgnd_1"
command = "wells"
findings = [
    "wells tapvpwrvgnd_1 (0.23, 0.3775) nsdm is missing over (0, 0.375)-(0.46, 0.38); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells tapvpwrvgnd_1 (0.23, 0.3775) psdm lies outside its recorded form over (0, 0.375)-(0.46, 0.38); under the taps the bands swap but for a 0.38 um strip at each end",
]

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

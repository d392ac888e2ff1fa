# the nsdm strip kept at the well boundary is 5 nm short of nsdm.2, and psdm fills the rest
cell = "tapvpwrvgnd_1"
command = "wells"
findings = [
    "wells tapvpwrvgnd_1 (0.23, 1.6625) nsdm is missing over (0, 1.66)-(0.46, 1.665); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells tapvpwrvgnd_1 (0.23, 1.6625) psdm lies outside its recorded form over (0, 1.66)-(0.46, 1.665); under the taps the bands swap but for a 0.38 um strip at each end",
]

[[edit]]
action = "edge"
layer = "nsdm"
select = [0, 1.7, 0.46, 2.0]
edge = "bottom"
by = 0.005

[[edit]]
action = "edge"
layer = "psdm"
select = [0, 0, 0.46, 1.0]
edge = "top"
by = 0.005

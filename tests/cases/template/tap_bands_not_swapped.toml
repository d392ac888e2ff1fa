# a tap cell drawn with the normal bands
cell = "tapvpwrvgnd_1"
command = "wells"
findings = [
    "wells tapvpwrvgnd_1 (0.23, 3.06) nsdm is missing over (0, 2.42)-(0.46, 3.7); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells tapvpwrvgnd_1 (0.23, 1.02) nsdm lies outside its recorded form over (0, 0.38)-(0.46, 1.66); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells tapvpwrvgnd_1 (0.23, 1.02) psdm is missing over (0, 0.38)-(0.46, 1.66); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells tapvpwrvgnd_1 (0.23, 3.06) psdm lies outside its recorded form over (0, 2.42)-(0.46, 3.7); under the taps the bands swap but for a 0.38 um strip at each end",
]

[[edit]]
action = "remove"
layer = "nsdm"

[[edit]]
action = "remove"
layer = "psdm"

[[edit]]
action = "add"
layer = "nsdm"
box = [0, 0, 0.46, 2.04]

[[edit]]
action = "add"
layer = "psdm"
box = [0, 2.04, 0.46, 4.08]

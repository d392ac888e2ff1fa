# a tap shape makes inv_1 a tap cell, whose bands must be swapped
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (0.69, 3.06) nsdm is missing over (0, 2.42)-(1.38, 3.7); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells inv_1 (0.69, 1.02) nsdm lies outside its recorded form over (0, 0.38)-(1.38, 1.66); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells inv_1 (0.69, 1.02) psdm is missing over (0, 0.38)-(1.38, 1.66); under the taps the bands swap but for a 0.38 um strip at each end",
    "wells inv_1 (0.69, 3.06) psdm lies outside its recorded form over (0, 2.42)-(1.38, 3.7); under the taps the bands swap but for a 0.38 um strip at each end",
]

[[edit]]
action = "add"
layer = "tap"
box = [0.1, 1.2, 0.27, 1.4]

# the swapped psdm under the p-tap runs 5 nm into the nsdm strip
cell = "tapvpwrvgnd_1"
command = "wells"
findings = [
    "wells tapvpwrvgnd_1 (0.23, 1.6625) nsdm and psdm overlap over (0, 1.66)-(0.46, 1.665)",
    "wells tapvpwrvgnd_1 (0.23, 1.6625) psdm lies outside its recorded form over (0, 1.66)-(0.46, 1.665); under the taps the bands swap but for a 0.38 um strip at each end",
]

[[edit]]
action = "edge"
layer = "psdm"
select = [0, 0, 0.46, 1.0]
edge = "top"
by = 0.005

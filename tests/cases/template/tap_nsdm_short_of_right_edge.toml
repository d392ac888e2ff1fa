# the swapped nsdm above the well strip stops 5 nm short of the right edge
cell = "tapvpwrvgnd_1"
command = "wells"
findings = ["wells tapvpwrvgnd_1 (0.4575, 3.06) nsdm is missing over (0.455, 2.42)-(0.46, 3.7); under the taps the bands swap but for a 0.38 um strip at each end"]

[[edit]]
action = "edge"
layer = "nsdm"
select = [0, 2.5, 0.46, 4.08]
edge = "right"
by = -0.005

# a second, separate prBoundary leaves the cell box unclear
cell = "tapvpwrvgnd_1"
command = "grid"
findings = [
    "grid tapvpwrvgnd_1 (0, 0) boundary on 235/4 is not one rectangle",
    "grid tapvpwrvgnd_1 (1.46, 4.08) boundary (235/4) width 1.46 um is not a whole number of 0.46 um sites (0.08 um over 3)",
]

[[edit]]
action = "add"
layer = "prBoundary"
purpose = "boundary"
box = [1.0, 0, 1.46, 4.08]

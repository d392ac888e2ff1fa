# the boundary is 5 nm taller than the site
cell = "tapvpwrvgnd_1"
command = "grid"
findings = ["grid tapvpwrvgnd_1 (0.46, 4.085) boundary (235/4) height 4.085 um is not a whole number of 4.08 um sites (0.005 um over 1)"]

[[edit]]
action = "edge"
layer = "prBoundary"
purpose = "boundary"
edge = "top"
by = 0.005

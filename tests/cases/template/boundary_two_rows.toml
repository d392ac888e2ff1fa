# the tap cell's boundary is two rows tall, a whole number of sites that the template does not allow
cell = "tapvpwrvgnd_1"
command = "grid"
findings = ["grid tapvpwrvgnd_1 (0.46, 8.16) boundary (235/4) is 2 rows tall, and the tech file allows 1"]

[[edit]]
action = "edge"
layer = "prBoundary"
purpose = "boundary"
edge = "top"
by = 4.08

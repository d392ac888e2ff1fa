# without a prBoundary the cell has no box to check against
cell = "inv_1"
command = "grid"
findings = ["grid inv_1 (0, 0) no boundary from any of 235/4"]

[[edit]]
action = "remove"
layer = "prBoundary"
purpose = "boundary"

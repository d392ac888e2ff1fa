# a tap shape does not make inv_1 a tap cell: its LEF class is CORE, so it keeps the ordinary bands
cell = "inv_1"
command = "wells"
findings = []

[[edit]]
action = "add"
layer = "tap"
box = [0.1, 1.2, 0.27, 1.4]

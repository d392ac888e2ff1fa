# the nmos gate 0.22 um and the pmos gate 0.21 um from the left edge, so the diffusion beyond them hangs past that edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (-0.0225, 0.59) diff (-0.045, 0.265)-(0, 0.915) lies under neither nsdm nor psdm, so no latchup rule applies to it"]

[[edit]]
action = "move"
layer = ["poly", "diff"]
select = [0, 0, 1.38, 1.8]
dx = -0.395

[[edit]]
action = "move"
layer = ["poly", "diff"]
select = [0, 2.7, 1.38, 4.08]
dx = -0.405

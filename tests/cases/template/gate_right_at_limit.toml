# both gates exactly the 0.21 um gate clearance from the right edge, so the diffusion beyond them hangs past that edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (1.4075, 0.59) diff (1.38, 0.265)-(1.435, 0.915) lies under neither nsdm nor psdm, so no latchup rule applies to it"]

[[edit]]
action = "move"
layer = ["poly", "diff"]
dx = 0.405

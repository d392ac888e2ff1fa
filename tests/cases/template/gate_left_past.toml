# both gates 0.205 um from the left edge, so the diffusion beyond them hangs past that edge
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (0.205, 0.59) gate (0.205, 0.265)-(0.355, 0.915) is 0.205 um from the left edge, below the recorded 0.21 um",
    "wells inv_1 (0.205, 2.97) gate (0.205, 2.47)-(0.355, 3.47) is 0.205 um from the left edge, below the recorded 0.21 um",
    "wells inv_1 (-0.03, 0.59) diff (-0.06, 0.265)-(0, 0.915) lies under neither nsdm nor psdm, so no latchup rule applies to it",
]

[[edit]]
action = "move"
layer = ["poly", "diff"]
dx = -0.41

# both gates 0.205 um from the right edge, so the diffusion beyond them hangs past that edge
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (1.175, 0.59) gate (1.025, 0.265)-(1.175, 0.915) is 0.205 um from the right edge, below the recorded 0.21 um",
    "wells inv_1 (1.175, 2.97) gate (1.025, 2.47)-(1.175, 3.47) is 0.205 um from the right edge, below the recorded 0.21 um",
    "wells inv_1 (1.41, 0.59) diff (1.38, 0.265)-(1.44, 0.915) lies under neither nsdm nor psdm, so no latchup rule applies to it",
]

[[edit]]
action = "move"
layer = ["poly", "diff"]
dx = 0.41

# a one-site cell has no room for lvtn inside both side clearances
cell = "tapvpwrvgnd_1"
command = "wells"
findings = [
    "wells tapvpwrvgnd_1 (0.04, 2) lvtn (0.04, 0.5)-(0.42, 3.5) is 0.04 um inside the left edge, below the recorded 0.19 um",
    "wells tapvpwrvgnd_1 (0.42, 2) lvtn (0.04, 0.5)-(0.42, 3.5) is 0.04 um inside the right edge, below the recorded 0.19 um",
]

[[edit]]
action = "add"
layer = "lvtn"
box = [0.04, 0.5, 0.42, 3.5]

# without its taps the tap cell, CORE WELLTAP in its LEF, keeps the swapped bands of a tap cell, which its
# implants still meet, and no tap distance can be measured
cell = "tapvpwrvgnd_1"
command = "wells"
findings = [
    "wells tapvpwrvgnd_1 (0, 0) the tap cell draws no tap under psdm, so no tap distance can be measured",
    "wells tapvpwrvgnd_1 (0, 0) the tap cell draws no tap under nsdm, so no tap distance can be measured",
]

[[edit]]
action = "remove"
layer = "tap"

# without its taps the tap cell is held to the normal bands, and no tap distance can be measured
cell = "tapvpwrvgnd_1"
command = "wells"
findings = [
    "wells tapvpwrvgnd_1 (0.23, 1.02) nsdm is missing over (0, 0.38)-(0.46, 1.66); the recorded band runs from y 0 to 2.04 um from side edge to side edge",
    "wells tapvpwrvgnd_1 (0.23, 3.06) nsdm lies outside its recorded form over (0, 2.42)-(0.46, 3.7); the recorded band runs from y 0 to 2.04 um from side edge to side edge",
    "wells tapvpwrvgnd_1 (0.23, 3.06) psdm is missing over (0, 2.42)-(0.46, 3.7); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge",
    "wells tapvpwrvgnd_1 (0.23, 1.02) psdm lies outside its recorded form over (0, 0.38)-(0.46, 1.66); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge",
    "wells tapvpwrvgnd_1 (0, 0) the tap cell draws no tap under psdm, so no tap distance can be measured",
    "wells tapvpwrvgnd_1 (0, 0) the tap cell draws no tap under nsdm, so no tap distance can be measured",
]

[[edit]]
action = "remove"
layer = "tap"

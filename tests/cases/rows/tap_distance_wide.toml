# taps 33.12 um apart leave the middle of the row beyond LU.2 and LU.3, and the upper row's diffusion counts
command = "wells"
cells = ["inv_1_x2"]
tech = ["pitch = 27.6", "pitch = 33.12"]
findings = [
    "wells inv_1_x2 (0.69, 7.895) ndiff lies 16.56 um from the nearest tapvpwrvgnd_1 contact with taps every 33.12 um, beyond LU.2 (15 um)",
    "wells inv_1_x2 (0.69, 5.69) pdiff lies 16.56 um from the nearest tapvpwrvgnd_1 contact with taps every 33.12 um, beyond LU.3 (15 um)",
]
edit = []

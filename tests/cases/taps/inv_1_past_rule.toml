# taps 30.01 um apart put inv_1's diffusion 15.005 um from the nearer tap contact
pitch = 30.01
cells = ["inv_1"]
findings = [
    "wells inv_1 (0.975, 0.265) ndiff lies 15.005 um from the nearest tapvpwrvgnd_1 contact with taps every 30.01 um, beyond LU.2 (15 um)",
    "wells inv_1 (0.975, 2.47) pdiff lies 15.005 um from the nearest tapvpwrvgnd_1 contact with taps every 30.01 um, beyond LU.3 (15 um)",
]
notes = ["tap distance: the farthest diffusion lies 15.005 um from a tap contact, in inv_1 (LU.2, taps every 30.01 um)"]

# one placement between taps 0.92 um apart; the ndiff lies 0.43 um across and 0.615 um below the nearest contact
pitch = 0.92
findings = []
notes = ["tap distance: the farthest diffusion lies 0.615 um from a tap contact, in alpha (LU.2, taps every 0.92 um)"]

[probe.alpha]
boxes = [
    ["prBoundary.boundary", 0, 0, 0.46, 4.08],
    ["nsdm", 0, 0, 0.46, 2.04],
    ["diff", 0.1, 0.1, 0.2, 0.2],
]

# taps 1.84 um apart: the upper row's diffusion lies as far from a tap as inv_1's, 0.92 um, where the
# bottom row's contacts would put its ndiff 6.84 um away
command = "wells"
cells = ["inv_1_x2"]
tech = ["pitch = 27.6", "pitch = 1.84"]
findings = []
notes = [
    "tap distance: the farthest diffusion lies 0.92 um from a tap contact, in inv_1_x2 (LU.2, taps every 1.84 um)",
    "wells: the tech file records no shift of the taps between rows, so every row of a cell of more than one row was measured against taps at the same places",
]
edit = []

# taps 30 um apart put inv_1's farthest diffusion exactly at the 15 um of LU.2 and LU.3
pitch = 30.0
cells = ["inv_1"]
findings = []
notes = ["tap distance: the farthest diffusion lies 15 um from a tap contact, in inv_1 (LU.2, taps every 30 um)"]

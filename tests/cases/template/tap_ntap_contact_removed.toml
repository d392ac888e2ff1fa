# the upper of the two n-tap licon removed; the one left still serves every pdiff within LU.3,
# and the farthest diffusion stays the ndiff of inv_1 at half the tap pitch, so no rule is broken
cell = "tapvpwrvgnd_1"
command = ["grid", "lefdiff", "wells", "rails", "all"]
findings = []
notes = [
    "tap distance: the farthest diffusion lies 13.8 um from a tap contact, in inv_1 (LU.2, taps every 27.6 um)",
    "gdstk fallback: none",
    "tap distance: the farthest diffusion lies 13.8 um from a tap contact, in inv_1 (LU.2, taps every 27.6 um)",
]

[[edit]]
action = "remove"
layer = "licon1"
select = [0.2, 3.2, 0.25, 3.25]

# a diffusion under neither nsdm nor psdm has no latchup rule, which is a finding rather than a pass
pitch = 0.92
findings = ["wells gamma (0.15, 0.15) diff (0.1, 0.1)-(0.2, 0.2) lies under neither nsdm nor psdm, so no latchup rule applies to it"]
notes = []

[probe.gamma]
boxes = [
    ["prBoundary.boundary", 0, 0, 0.46, 4.08],
    ["diff", 0.1, 0.1, 0.2, 0.2],
]

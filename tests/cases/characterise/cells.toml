# Probe cells of the characteriser's tests, with a small index so that a run takes seconds
[tables.small]
slew_ns = [0.02, 0.5]
load_pf = [0.001, 0.02]

[cell.aoi21]
function = {Y = "!((A1&A2)|B1)"}
tables = "small"

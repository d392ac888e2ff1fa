# taps 1.38 um apart leave a two-site gap, too narrow for the three-site inv_1
pitch = 1.38
cells = ["inv_1"]
findings = ["wells inv_1 (1.38, 0) a cell 1.38 um wide does not fit between taps 1.38 um apart"]
notes = []

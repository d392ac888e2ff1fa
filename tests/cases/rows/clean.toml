# two inv_1 stacked as one two-row cell, the upper one mirrored so that VGND runs along the top edge
command = ["wells", "rails"]
findings = []
edit = []

# the sizing bench's leakage with A low and high, drawn sizes at ss, 1.6 V, 100 C, 10 ns step,
# against an operating point of a deck written apart from the bench with its widths as numbers
tolerance = 0.02
miss = "in the kit's mode (ngbehavior=hsa) the bench gives 8.06 and 9.18 nA and the deck 7.38 and 9.36 nA; the bench's CDL gives each width as a deck parameter, and ngspice then gives the ss figures that it gives outside that mode"

# bus D of two inputs, as the hdll muxb cells give theirs, and its LEF pins D[0] and D[1]
command = "lefdiff"
findings = []

[layout]
boxes = [
    ["prBoundary.boundary", 0, 0, 1.38, 4.08],
    ["li1", 0.375, 1, 0.545, 3],
    ["li1", 0.835, 1, 1.005, 3],
]
labels = [["li1.label", "D[0]", 0.46, 2], ["li1.label", "D[1]", 0.92, 2]]

[lef]
size = [1.38, 4.08]
pins = { "D[0]" = [["li1", 0.375, 1, 0.545, 3]], "D[1]" = [["li1", 0.835, 1, 1.005, 3]] }

[liberty]
text = '''
library (probe) {
    bus_naming_style : "%s[%d]" ;
    type (bus2) { base_type : array ; data_type : bit ; bit_width : 2 ; bit_from : 1 ; bit_to : 0 ; }
    cell (probe) {
        bus (D) { bus_type : bus2 ; direction : input ; }
    }
}
'''

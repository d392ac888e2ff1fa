# bus D of two inputs, whose LEF pin D[1] is marked DIRECTION OUTPUT
command = "lefdiff"
findings = [
    "lefdiff probe (0.92, 2) pin D[1] has DIRECTION OUTPUT in the LEF, where the Liberty's direction input needs DIRECTION INPUT",
]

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
direction = { "D[1]" = "OUTPUT" }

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

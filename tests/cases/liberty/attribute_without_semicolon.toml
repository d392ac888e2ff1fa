# a simple attribute whose ; is missing, in the test library of tests/test_verilog.py
old = "        area : 4.0;"
new = "        area : 4.0"
error = "area"
miss = "liberty-parser 0.0.29 reads a simple attribute that ends at its line without a ; as if the ; were there, so the file reads as whole"

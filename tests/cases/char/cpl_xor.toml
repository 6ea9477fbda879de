inputs = ["A", "A_N", "B", "B_N"]
outputs = ["Y", "Y_N"]
settle_ns = 8

[pairs]
A_N = "A"
B_N = "B"

[function]
Y = "A ^ B"
Y_N = "!(A ^ B)"

inputs = ["A", "A_N", "B"]
outputs = ["Y"]

[pairs]
A_N = "C"

[function]
Y = "A & B"

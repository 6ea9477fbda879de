inputs = ["A", "A_N", "A_M", "B"]
outputs = ["Y"]

[pairs]
A_N = "A"
A_M = "A"

[function]
Y = "A & B"

inputs = ["A", "B", "B_N"]
outputs = ["Y"]

[pairs]
A_N = "A"
B_N = "B"

[function]
Y = "A & B"

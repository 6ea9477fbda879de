inputs = ["A", "A_N"]
outputs = ["Y"]

[pairs]
A_N = 1

[function]
Y = "A"

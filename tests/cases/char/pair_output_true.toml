inputs = ["A", "A_N"]
outputs = ["Y"]

[pairs]
A_N = "Y"

[function]
Y = "A"

inputs = ["A", "A_N"]
outputs = ["Y", "Y_N"]

[pairs]
A_N = "A"
Y_N = "Y"

[function]
Y = "A"
Y_N = "!A"

inputs = ["A", "A_N", "B"]
outputs = ["Y"]

[pairs]
A_N = "A"
B = "A_N"

[function]
Y = "A"

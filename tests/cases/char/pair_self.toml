inputs = ["A", "B"]
outputs = ["Y"]

[pairs]
A = "A"

[function]
Y = "A & B"

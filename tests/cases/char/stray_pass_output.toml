inputs = ["A", "B"]
outputs = ["Y"]
pass_outputs = ["Y", "Z"]

[function]
Y = "A & B"

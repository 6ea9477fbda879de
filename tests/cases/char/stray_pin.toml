inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!(A & D)"

inputs = ["A", "A_N"]
outputs = ["Y"]
pairs = ["A_N", "A"]

[function]
Y = "A"

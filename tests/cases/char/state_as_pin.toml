# test case: the state takes an input's name
inputs = ["A", "B"]
outputs = ["Q"]

[state]
B = "A & B"

[function]
Q = "B"

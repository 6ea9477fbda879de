# test case: a state that inverts itself never settles
inputs = ["A"]
outputs = ["Q"]

[state]
IQ = "A & !IQ"

[function]
Q = "IQ"

# test case: a pulse level that is neither low nor high
inputs = ["A", "B"]
outputs = ["Q"]

[state]
IQ = "A & (B | IQ)"

[function]
Q = "IQ"

[pulse]
A = "sideways"

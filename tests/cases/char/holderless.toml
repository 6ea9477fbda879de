# test case: no output gives the state as it is
inputs = ["A", "B"]
outputs = ["Q"]

[state]
IQ = "A & (B | IQ)"

[function]
Q = "!IQ"

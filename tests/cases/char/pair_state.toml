inputs = ["A", "A_N", "B"]
outputs = ["Q"]

[pairs]
A_N = "A"

[state]
IQ = "(A & B) | (IQ & (A | B))"

[function]
Q = "IQ"

# test case: a low pulse on the plus input B leaves the state as it was
inputs = ["A", "B"]
outputs = ["Q"]

[state]
IQ = "A & (B | IQ)"

[function]
Q = "IQ"

[pulse]
B = "low"

inputs = ["A", "B", "S"]
outputs = ["X"]

[function]
X = "(A & !S) | (B & S)"

inputs = ["A"]
outputs = ["Y"]
settle_ns = 2

[function]
Y = "!A"

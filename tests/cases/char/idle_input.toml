inputs = ["A", "B"]
outputs = ["Y"]

[function]
Y = "!A"

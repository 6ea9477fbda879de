inputs = ["A"]
outputs = ["Y"]
drive = 2

[function]
Y = "!A"

inputs = ["A"]
outputs = ["Y", "Z"]

[function]
Y = "!A"

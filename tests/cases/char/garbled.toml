inputs = ["A"
outputs = ["Y"]

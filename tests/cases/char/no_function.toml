inputs = ["A"]
outputs = ["Y"]

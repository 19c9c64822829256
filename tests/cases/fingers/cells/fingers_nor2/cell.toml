inputs = ["A", "B"]

[function]
Y = "!(A | B)"

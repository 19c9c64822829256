inputs = ["A1", "A2", "B1"]

[function]
Y = "!((A1 & A2) | B1)"

# unterminated array
name = "x"
cells = ["a",

[[corner]]
name = "x"
process = "xx"

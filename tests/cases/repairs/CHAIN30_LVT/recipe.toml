drive = 1
rated_load_ff = 20
pins = { A = "input", G = "input", Y = "output" }
pair = []
restoring = []

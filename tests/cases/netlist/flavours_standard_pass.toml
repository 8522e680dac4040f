drive = 4
rated_load_ff = 80
pins = { A = "input", S = "input", Y = "output" }
pair = []
restoring = []

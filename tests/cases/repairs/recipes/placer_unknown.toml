drive = 1
rated_load_ff = 20
pins = { A = "input", Y = "output" }
pair = []
restoring = ["XMN1"]
placer = "annealing"

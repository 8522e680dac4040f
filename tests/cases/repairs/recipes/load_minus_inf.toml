drive = 1
rated_load_ff = -inf
pins = { A = "input", Y = "output" }
pair = []
restoring = ["XMN1"]

drive = 8
rated_load_ff = 160
pins = { A = "input", B = "output", Y = "output" }
pair = []
restoring = ["XMN1", "XMN2"]

drive = 8
rated_load_ff = 160
pins = { A = "input", Y = "output" }
pair = []
restoring = ["XMN1"]

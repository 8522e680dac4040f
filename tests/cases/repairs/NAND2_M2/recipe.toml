drive = 2
rated_load_ff = 40
pins = { A = "input", B = "input", Y = "output" }
pair = []
restoring = ["XMN1", "XMN2"]

drive = 1
rated_load_ff = 20
pins = { A1 = "input", A2 = "input", B1 = "input", Y = "output" }
pair = []
restoring = ["XMN1", "XMN2", "XMN3"]

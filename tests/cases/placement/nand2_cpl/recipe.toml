drive = 4
rated_load_ff = 80
pins = { A = "input", B = "input", X = "output" }
pair = []
restoring = ["XMN1", "XMN2", "XMN7"]

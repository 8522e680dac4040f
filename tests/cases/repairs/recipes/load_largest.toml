drive = 1
rated_load_ff = 1.7e308
pins = { A = "input", Y = "output" }
pair = []
restoring = ["XMN1"]

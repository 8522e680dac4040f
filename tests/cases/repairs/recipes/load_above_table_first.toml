drive = 1
rated_load_ff = 0.51
pins = { A = "input", Y = "output" }
pair = []
restoring = ["XMN1"]

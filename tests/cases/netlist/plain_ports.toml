drive = 8
rated_load_ff = 160
pins = { _a9 = "input", Y_0 = "output" }
pair = []
restoring = ["XMN1"]

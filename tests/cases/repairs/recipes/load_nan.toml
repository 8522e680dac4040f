drive = 1
rated_load_ff = nan
pins = { A = "input", Y = "output" }
pair = []
restoring = ["XMN1"]

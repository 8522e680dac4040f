drive = 1
rated_load_ff = 20
pins = { Y = "output" }
pair = []
restoring = ["XMN1"]

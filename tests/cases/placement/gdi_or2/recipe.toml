drive = 2
rated_load_ff = 40
pins = { A = "input", B = "input", X = "output" }
pair = [["XMN1", "XMP1"]]
restoring = ["XMN2", "XMN3", "XMN4"]

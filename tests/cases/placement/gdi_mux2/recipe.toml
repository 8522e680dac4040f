drive = 4
rated_load_ff = 80
pins = { A0 = "input", A1 = "input", S = "input", X = "output" }
pair = [["XMN1", "XMP1"]]
restoring = ["XMN2", "XMN3", "XMN4"]

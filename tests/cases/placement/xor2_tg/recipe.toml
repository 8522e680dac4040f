drive = 2
rated_load_ff = 40
pins = { A = "input", B = "input", X = "output" }
pair = [["XMN2", "XMP2"], ["XMN3", "XMP3"]]
restoring = ["XMN0", "XMN1", "XMN4", "XMN5"]

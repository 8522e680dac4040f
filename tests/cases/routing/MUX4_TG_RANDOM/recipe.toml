drive = 2
rated_load_ff = 40
pins = { A0 = "input", A1 = "input", A2 = "input", A3 = "input", S0 = "input", S1 = "input", X = "output" }
pair = [["XMN2", "XMP2"], ["XMN3", "XMP3"], ["XMN4", "XMP4"], ["XMN5", "XMP5"], ["XMN6", "XMP6"], ["XMN7", "XMP7"]]
restoring = ["XMN0", "XMN1", "XMN8", "XMN9"]

drive = 8
pins = { A = "input", Y = "output" }
pair = [["MN1", "XMP1"]]
restoring = ["MN1"]

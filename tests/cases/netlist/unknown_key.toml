drive = 8
rated_load_ff = 160
pins = { A = "input", Y = "output" }
pair = [["MN1", "XMP1"]]
restoring = ["MN1"]
keeper = ["MP2"]

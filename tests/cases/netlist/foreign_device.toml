drive = 8
rated_load_ff = 160
pins = { A = "input", Y = "output" }
pair = [["MN1", "MP1"]]
restoring = ["MN1"]

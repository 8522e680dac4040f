drive = 1
rated_load_ff = 20
pins = { A = "input", B = "input", Y = "output", Z = "output" }
function = "Y !A"
pair = []
restoring = ["XMN1", "XMN2"]

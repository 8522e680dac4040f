drive = 1
rated_load_ff = 20
function = "HI = 1"
pins = { HI = "output" }
pair = []
restoring = []

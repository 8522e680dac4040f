drive = 1
rated_load_ff = 20
pins = { A = "input", Y = "output" }
pair = []
restoring = ["XMN1", "XMN2", "XMN3", "XMN4", "XMN5", "XMN6", "XMN7", "XMN8", "XMN9", "XMN10", "XMN11", "XMN12", "XMN13", "XMN14", "XMN15", "XMN16", "XMN17", "XMN18", "XMN19", "XMN20", "XMN21", "XMN22", "XMN23", "XMN24"]

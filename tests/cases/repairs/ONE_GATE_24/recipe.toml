drive = 1
rated_load_ff = 20
pins = { a1 = "input", b1 = "output", a2 = "input", b2 = "output", a3 = "input", b3 = "output", a4 = "input", b4 = "output", a5 = "input", b5 = "output", a6 = "input", b6 = "output", a7 = "input", b7 = "output", a8 = "input", b8 = "output", a9 = "input", b9 = "output", a10 = "input", b10 = "output", a11 = "input", b11 = "output", a12 = "input", b12 = "output", a13 = "input", b13 = "output", a14 = "input", b14 = "output", a15 = "input", b15 = "output", a16 = "input", b16 = "output", a17 = "input", b17 = "output", a18 = "input", b18 = "output", a19 = "input", b19 = "output", a20 = "input", b20 = "output", a21 = "input", b21 = "output", a22 = "input", b22 = "output", a23 = "input", b23 = "output", a24 = "input", b24 = "output", G = "input" }
pair = []
restoring = []

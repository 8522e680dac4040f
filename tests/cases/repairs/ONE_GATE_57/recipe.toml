drive = 1
rated_load_ff = 20
pins = { a1 = "input", b1 = "output", a2 = "input", b2 = "output", a3 = "input", b3 = "output", a4 = "input", b4 = "output", a5 = "input", b5 = "output", a6 = "input", b6 = "output", a7 = "input", b7 = "output", a8 = "input", b8 = "output", a9 = "input", b9 = "output", a10 = "input", b10 = "output", a11 = "input", b11 = "output", a12 = "input", b12 = "output", a13 = "input", b13 = "output", a14 = "input", b14 = "output", a15 = "input", b15 = "output", a16 = "input", b16 = "output", a17 = "input", b17 = "output", a18 = "input", b18 = "output", a19 = "input", b19 = "output", a20 = "input", b20 = "output", a21 = "input", b21 = "output", a22 = "input", b22 = "output", a23 = "input", b23 = "output", a24 = "input", b24 = "output", a25 = "input", b25 = "output", a26 = "input", b26 = "output", a27 = "input", b27 = "output", a28 = "input", b28 = "output", a29 = "input", b29 = "output", a30 = "input", b30 = "output", a31 = "input", b31 = "output", a32 = "input", b32 = "output", a33 = "input", b33 = "output", a34 = "input", b34 = "output", a35 = "input", b35 = "output", a36 = "input", b36 = "output", a37 = "input", b37 = "output", a38 = "input", b38 = "output", a39 = "input", b39 = "output", a40 = "input", b40 = "output", a41 = "input", b41 = "output", a42 = "input", b42 = "output", a43 = "input", b43 = "output", a44 = "input", b44 = "output", a45 = "input", b45 = "output", a46 = "input", b46 = "output", a47 = "input", b47 = "output", a48 = "input", b48 = "output", a49 = "input", b49 = "output", a50 = "input", b50 = "output", a51 = "input", b51 = "output", a52 = "input", b52 = "output", a53 = "input", b53 = "output", a54 = "input", b54 = "output", a55 = "input", b55 = "output", a56 = "input", b56 = "output", a57 = "input", b57 = "output", G = "input" }
pair = []
restoring = []

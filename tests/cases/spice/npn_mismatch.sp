seed test: one npn13G2 unit with the kit's mismatch model
.lib cornerHBT.lib hbt_typ_mismatch
I1 0 b dc 1u
XQ1 b b 0 0 npn13G2 Nx=1
.control
op
let vbe_v = v(b)
print vbe_v
.endc
.end

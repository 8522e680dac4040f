* GDIAND2_4 powered up with A and B high from kit buf_2 cells

* ramp the supply up over 100 us, down and up again
Vsupply vpwr 0 pwl(0 0 100u {vdd} 150u {vdd} 250u 0 300u 0 400u {vdd} 450u {vdd})
Xfirst vpwr 0 0 vpwr vpwr a sky130_fd_sc_hd__buf_2
Xsecond vpwr 0 0 vpwr vpwr b sky130_fd_sc_hd__buf_2
X1 a b 0 0 vpwr vpwr x GDIAND2_4
Cload x 0 80f

.control
tran 1n 450u 0 20n

* print X against its rail after each ramp
meas tran first find v(x) at=150u
meas tran again find v(x) at=450u
meas tran supply find v(vpwr) at=150u
let first_pct = 100*abs(first - supply)/supply
let again_pct = 100*abs(again - supply)/supply
echo "first_pct = $&first_pct"
echo "again_pct = $&again_pct"
.endc

.end

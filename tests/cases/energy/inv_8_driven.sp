* INV_8 driven by an INV_8, four cycles at 100 MHz into 0.5 fF
* The test puts the corner's model header and the extracted netlists beside this deck.
.include header.sp
.include INV_8.spice

* supplies of the driver and the cell apart
Vdriver vdriver 0 {vdd}
Vsupply vpwr 0 {vdd}

* feed the driver a 100 ps ramp
.param ramp={100p/0.6}
Vinput in 0 pulse({vdd} 0 1n {ramp} {ramp} {5n-ramp} 10n)
Xdriver in 0 0 vdriver vdriver net INV_8

* sense the charge into the pin
Vsense net a 0
Xdut a 0 0 vpwr vpwr y INV_8
Cload y 0 0.5f

.control
set num_threads=1
tran 2p 41n 0 2p
let low = 0.2*v(vpwr)[0]
let high = 0.8*v(vpwr)[0]

* energy of the cell's supply over four cycles
let supply_power = -v(vpwr)*i(vsupply)
meas tran supply_fj integ supply_power from=1n to=41n

* charge into the pin while it rises
meas tran charge_1 integ i(vsense) from=1n to=6n
meas tran charge_2 integ i(vsense) from=11n to=16n
meas tran charge_3 integ i(vsense) from=21n to=26n
meas tran charge_4 integ i(vsense) from=31n to=36n

* slews at the pin
meas tran slew_rise trig v(a) val=$&low rise=2 targ v(a) val=$&high rise=2
meas tran slew_fall trig v(a) val=$&high fall=2 targ v(a) val=$&low fall=2

* print the figures
let supply_fj = supply_fj*1e15
let charge_fc = (charge_1 + charge_2 + charge_3 + charge_4)*1e15
let slew_rise_ps = slew_rise*1e12
let slew_fall_ps = slew_fall*1e12
echo "figure cycles = 4"
echo "figure supply_fj = $&supply_fj"
echo "figure charge_fc = $&charge_fc"
echo "figure slew_rise_ps = $&slew_rise_ps"
echo "figure slew_fall_ps = $&slew_fall_ps"
.endc
.end

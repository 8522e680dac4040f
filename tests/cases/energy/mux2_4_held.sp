* MUX2_4 with S toggling and A0, A1 held by INV_8 drivers, four cycles at 100 MHz into 0.5 fF
* The test puts the corner's model header, the extracted netlists and the held levels (held.sp,
* such as .param level0=0 level1=1) beside this deck.
.include header.sp
.include held.sp
.include INV_8.spice
.include MUX2_4.spice

* supplies of the drivers and the cell apart
Vdriver vdriver 0 {vdd}
Vheld0 vheld0 0 {vdd}
Vheld1 vheld1 0 {vdd}
Vsupply vpwr 0 {vdd}

* feed the S driver a 100 ps ramp
.param ramp={100p/0.6}
Vinput in 0 pulse({vdd} 0 1n {ramp} {ramp} {5n-ramp} 10n)
Xdriver in 0 0 vdriver vdriver net INV_8

* hold A0 and A1 through inverters
Vlow0 in0 0 {vdd*(1-level0)}
Vlow1 in1 0 {vdd*(1-level1)}
Xheld0 in0 0 0 vheld0 vheld0 a0 INV_8
Xheld1 in1 0 0 vheld1 vheld1 a1 INV_8

* sense the charge into S
Vsense net s 0
Xdut a0 a1 s 0 0 vpwr vpwr x MUX2_4
Cload x 0 0.5f

.control
set num_threads=1
tran 2p 41n 0 2p
let low = 0.2*v(vpwr)[0]
let high = 0.8*v(vpwr)[0]

* energy of the cell's and the held drivers' supplies over four cycles
let supply_power = -v(vpwr)*i(vsupply)
let held0_power = -v(vheld0)*i(vheld0)
let held1_power = -v(vheld1)*i(vheld1)
meas tran supply_fj integ supply_power from=1n to=41n
meas tran held0_fj integ held0_power from=1n to=41n
meas tran held1_fj integ held1_power from=1n to=41n

* charge into S while it rises
meas tran charge_1 integ i(vsense) from=1n to=6n
meas tran charge_2 integ i(vsense) from=11n to=16n
meas tran charge_3 integ i(vsense) from=21n to=26n
meas tran charge_4 integ i(vsense) from=31n to=36n

* slews at S
meas tran slew_rise trig v(s) val=$&low rise=2 targ v(s) val=$&high rise=2
meas tran slew_fall trig v(s) val=$&high fall=2 targ v(s) val=$&low fall=2

* print the figures
let supply_fj = supply_fj*1e15
let held0_fj = held0_fj*1e15
let held1_fj = held1_fj*1e15
let charge_fc = (charge_1 + charge_2 + charge_3 + charge_4)*1e15
let slew_rise_ps = slew_rise*1e12
let slew_fall_ps = slew_fall*1e12
echo "figure cycles = 4"
echo "figure supply_fj = $&supply_fj"
echo "figure held0_fj = $&held0_fj"
echo "figure held1_fj = $&held1_fj"
echo "figure charge_fc = $&charge_fc"
echo "figure slew_rise_ps = $&slew_rise_ps"
echo "figure slew_fall_ps = $&slew_fall_ps"
.endc
.end

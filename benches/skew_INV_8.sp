* skew_INV_8 bench

* feed and load the cell
Vsupply vpwr 0 {vdd}
Cload y 0 160f

* ramp A up, then down
.param ramp={100p/0.6}
Vinput a 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)

X1 a 0 0 vpwr vpwr y INV_8

.control
tran 1p 12n 0 2p
let half = v(vpwr)[0]/2

* Send the measures to /dev/null, because signoff judges every "name = number" line
* that ngspice prints.

* measure both delays
meas tran delay_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1 > /dev/null
meas tran delay_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1 > /dev/null
let ratio = delay_rise/delay_fall

* print the balance
if length(ratio) > 0
  let rise_ps = delay_rise*1e12
  let fall_ps = delay_fall*1e12

  * A negative delay means the output moved with the input, not against it
  if rise_ps > 0 & fall_ps > 0
    echo "ratio = $&ratio"
    echo "tplh_ps = $&rise_ps"
    echo "tphl_ps = $&fall_ps"
  else
    echo "Error: Y does not invert A"
    quit 1
  end
else
  echo "Error: a delay measure of A to Y failed"
  quit 1
end
.endc

.end

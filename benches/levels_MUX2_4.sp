* levels_MUX2_4 bench

* feed and load the cell
Vsupply vpwr 0 {vdd}
Cload x 0 80f

* Step one input at a time, from A0 = A1 = S = 0, so that every input vector is settled
* and then left by each single-input change, each change in both directions. Steps of
* 50 ns let a pass node that drifts for tens of ns show as a settle time.
.param step=50n
.param ramp={100p/0.6}
Vdata0 a0 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {1n+1*step} {vdd}
+ {1n+1*step+ramp} 0 {1n+3*step} 0 {1n+3*step+ramp} {vdd} {1n+4*step} {vdd}
+ {1n+4*step+ramp} 0 {1n+7*step} 0 {1n+7*step+ramp} {vdd} {1n+8*step} {vdd}
+ {1n+8*step+ramp} 0 {1n+10*step} 0 {1n+10*step+ramp} {vdd} {1n+19*step} {vdd}
+ {1n+19*step+ramp} 0)
Vdata1 a1 0 pwl(0 0 {1n+2*step} 0 {1n+2*step+ramp} {vdd} {1n+5*step} {vdd}
+ {1n+5*step+ramp} 0 {1n+9*step} 0 {1n+9*step+ramp} {vdd} {1n+11*step} {vdd}
+ {1n+11*step+ramp} 0 {1n+12*step} 0 {1n+12*step+ramp} {vdd} {1n+14*step} {vdd}
+ {1n+14*step+ramp} 0 {1n+17*step} 0 {1n+17*step+ramp} {vdd} {1n+22*step} {vdd}
+ {1n+22*step+ramp} 0)
Vselect s 0 pwl(0 0 {1n+6*step} 0 {1n+6*step+ramp} {vdd} {1n+13*step} {vdd}
+ {1n+13*step+ramp} 0 {1n+15*step} 0 {1n+15*step+ramp} {vdd} {1n+16*step} {vdd}
+ {1n+16*step+ramp} 0 {1n+18*step} 0 {1n+18*step+ramp} {vdd} {1n+20*step} {vdd}
+ {1n+20*step+ramp} 0 {1n+21*step} 0 {1n+21*step+ramp} {vdd} {1n+23*step} {vdd}
+ {1n+23*step+ramp} 0)

X1 a0 a1 s 0 0 vpwr vpwr x MUX2_4

.control
tran 1p 1201n 0 10p
let supply = v(vpwr)[0]
let half = supply/2
let low_band = supply/10
let high_band = supply*9/10
let step = 50n

* list the level that X must reach in each step
compose expected values 1 0 0 1 0 0 0 0 0 1 1 0 1 1 1 0 1 1 1 1 0 1 0 0

* Send the measures to /dev/null, because signoff judges every "name = number" line
* that ngspice prints.

* walk the steps, naming the input that changes in each
let index = 0
foreach input a0 a0 a1 a0 a0 a1 s a0 a0 a1 a0 a1 a1 s a1 s s a1 s a0 s s a1 s
  let start = 1n + index*step
  let stop = start + step
  let quiet = stop - 1n
  let high = expected[index] > 0

  * measure the step
  let input_time = -1
  meas tran input_time when v($input)=$&half cross=1 from=$&start to=$&stop > /dev/null
  meas tran output_end find v(x) at=$&stop > /dev/null
  meas tran current avg i(vsupply) from=$&quiet to=$&stop > /dev/null
  let level = 100*abs(output_end - expected[index]*supply)/supply
  let static = -current*1e6

  * An output that ends outside its band never settled within the step, and one
  * that never left its band settled at once.
  if level < 10
    let output_time = -1
    if high
      meas tran output_time when v(x)=$&high_band rise=last from=$&start to=$&stop > /dev/null
    else
      meas tran output_time when v(x)=$&low_band fall=last from=$&start to=$&stop > /dev/null
    end
    let settle = (output_time - input_time)*1e9
    if settle < 0
      let settle = 0
    end
  else
    let settle = (stop - input_time)*1e9
  end

  * print the step
  if input_time > 0
    echo "level_pct = $&level"
    echo "settle_ns = $&settle"
    echo "static_ua = $&static"
  else
    echo "Error: $input did not change in step $&index"
    quit 1
  end
  let index = index + 1
end
.endc

.end

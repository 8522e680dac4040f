* levels_GDIAND2_4 bench

* feed and load the cell
Vsupply vpwr 0 {vdd}
Cload x 0 80f

* Step one input at a time, from A = B = 0, so that every input vector is settled
* and then left by each single-input change, each change in both directions. Steps of
* 50 ns let a pass node that drifts for tens of ns show as a settle time.
.param step=50n
.param ramp={100p/0.6}
Vfirst a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {1n+1*step} {vdd}
+ {1n+1*step+ramp} 0 {1n+3*step} 0 {1n+3*step+ramp} {vdd} {1n+6*step} {vdd}
+ {1n+6*step+ramp} 0)
Vsecond b 0 pwl(0 0 {1n+2*step} 0 {1n+2*step+ramp} {vdd} {1n+4*step} {vdd}
+ {1n+4*step+ramp} 0 {1n+5*step} 0 {1n+5*step+ramp} {vdd} {1n+7*step} {vdd}
+ {1n+7*step+ramp} 0)

X1 a b 0 0 vpwr vpwr x GDIAND2_4

* The same walk with each input driven by the kit's weakest output, an inv_1 fed the
* complement of the ideal step. The drivers have their own supply, and a 0 V source
* in each input reads what the driver feeds into the cell.
Vdriver driver_vpwr 0 {vdd}
Vdriven driven_vpwr 0 {vdd}
Efirst a_complement 0 vpwr a 1
Esecond b_complement 0 vpwr b 1
Xdrive_a a_complement 0 0 driver_vpwr driver_vpwr drive_a sky130_fd_sc_hd__inv_1
Xdrive_b b_complement 0 0 driver_vpwr driver_vpwr drive_b sky130_fd_sc_hd__inv_1
Vinto_a drive_a pin_a 0
Vinto_b drive_b pin_b 0
X2 pin_a pin_b 0 0 driven_vpwr driven_vpwr driven_x GDIAND2_4
Cdriven driven_x 0 80f

* Solve with KLU, which gives the default solver's figures in less time
.options klu

.control
tran 1p 401n 0 10p
let supply = v(vpwr)[0]
let half = supply/2
let low_band = supply/10
let high_band = supply*9/10
let step = 50n

* list the level that X must reach in each step
compose expected values 0 0 0 1 0 1 0 0

* Send the measures to /dev/null, because signoff judges every "name = number" line
* that ngspice prints.

* walk the steps with ideal inputs, naming the input that changes in each
let index = 0
foreach input a a b a b b a b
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

* Walk the same steps on the driven cell. Its static current is what its supply
* gives and what either driver feeds into it. Settling counts from the pin's 50%
* point, or from the ideal step's where the pin never reaches it.
let index = 0
foreach input a a b a b b a b
  let start = 1n + index*step
  let stop = start + step
  let quiet = stop - 1n
  let high = expected[index] > 0

  * measure the step
  let input_time = -1
  let source_time = -1
  meas tran source_time when v($input)=$&half cross=1 from=$&start to=$&stop > /dev/null
  meas tran input_time when v(pin_$input)=$&half cross=1 from=$&start to=$&stop > /dev/null
  if input_time < 0
    let input_time = source_time
  end
  meas tran output_end find v(driven_x) at=$&stop > /dev/null
  meas tran current avg i(vdriven) from=$&quiet to=$&stop > /dev/null
  meas tran into_a avg i(vinto_a) from=$&quiet to=$&stop > /dev/null
  meas tran into_b avg i(vinto_b) from=$&quiet to=$&stop > /dev/null
  let level = 100*abs(output_end - expected[index]*supply)/supply
  let static = -current*1e6
  if into_a > 0
    let static = static + into_a*1e6
  end
  if into_b > 0
    let static = static + into_b*1e6
  end

  * settle as in the ideal walk
  if level < 10
    let output_time = -1
    if high
      meas tran output_time when v(driven_x)=$&high_band rise=last from=$&start to=$&stop > /dev/null
    else
      meas tran output_time when v(driven_x)=$&low_band fall=last from=$&start to=$&stop > /dev/null
    end
    let settle = (output_time - input_time)*1e9
    if settle < 0
      let settle = 0
    end
  else
    let settle = (stop - input_time)*1e9
  end

  * print the step
  if source_time > 0
    echo "level_pct = $&level"
    echo "settle_ns = $&settle"
    echo "static_ua = $&static"
  else
    echo "Error: the driver of $input was not switched in step $&index"
    quit 1
  end
  let index = index + 1
end
.endc

.end

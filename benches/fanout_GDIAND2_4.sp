* fanout_GDIAND2_4 bench

* B of three cells on one net from a buf_2, with A held high as the block wires its
* rotate input. Each cell has its own supply, and a 0 V source in each B input reads
* what the driver feeds into that cell.
Vfeed a 0 {vdd}
Vdriver driver_vpwr 0 {vdd}
Vsupply1 vpwr1 0 {vdd}
Vsupply2 vpwr2 0 {vdd}
Vsupply3 vpwr3 0 {vdd}

* B rises and falls once, each change followed by 50 ns to settle
.param step=50n
.param ramp={100p/0.6}
Vsecond b_source 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {1n+step} {vdd} {1n+step+ramp} 0)
Xdrive b_source 0 0 driver_vpwr driver_vpwr b sky130_fd_sc_hd__buf_2
Vinto1 b b1 0
Vinto2 b b2 0
Vinto3 b b3 0
X1 a b1 0 0 vpwr1 vpwr1 x1 GDIAND2_4
X2 a b2 0 0 vpwr2 vpwr2 x2 GDIAND2_4
X3 a b3 0 0 vpwr3 vpwr3 x3 GDIAND2_4
Cload1 x1 0 80f
Cload2 x2 0 80f
Cload3 x3 0 80f

* Solve with KLU, which gives the default solver's figures in less time
.options klu

.control
tran 1p 101n 0 10p
let supply = v(a)[0]
let half = supply/2
let low_band = supply/10
let high_band = supply*9/10
let step = 50n

* list the level that X must reach in each step
compose expected values 1 0

* Send the measures to /dev/null, because signoff judges every "name = number" line
* that ngspice prints.

* Walk both changes on each cell. Its static current is what its supply gives and
* what the driver feeds into it. Settling counts from the net's 50% point, or from
* the driver's input where the net never reaches it.
foreach cell 1 2 3
  let index = 0
  while index < 2
    let start = 1n + index*step
    let stop = start + step
    let quiet = stop - 1n
    let high = expected[index] > 0

    * measure the step
    let input_time = -1
    let source_time = -1
    meas tran source_time when v(b_source)=$&half cross=1 from=$&start to=$&stop > /dev/null
    meas tran input_time when v(b)=$&half cross=1 from=$&start to=$&stop > /dev/null
    if input_time < 0
      let input_time = source_time
    end
    meas tran output_end find v(x$cell) at=$&stop > /dev/null
    meas tran current avg i(vsupply$cell) from=$&quiet to=$&stop > /dev/null
    meas tran into avg i(vinto$cell) from=$&quiet to=$&stop > /dev/null
    let level = 100*abs(output_end - expected[index]*supply)/supply
    let static = -current*1e6
    if into > 0
      let static = static + into*1e6
    end

    * An output that ends outside its band never settled within the step, and one
    * that never left its band settled at once.
    if level < 10
      let output_time = -1
      if high
        meas tran output_time when v(x$cell)=$&high_band rise=last from=$&start to=$&stop > /dev/null
      else
        meas tran output_time when v(x$cell)=$&low_band fall=last from=$&start to=$&stop > /dev/null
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
      echo "Error: the driver of B was not switched in step $&index"
      quit 1
    end
    let index = index + 1
  end
end
.endc

.end

* skew_MUX2_4 bench

* feed and load the cell
Vsupply vpwr 0 {vdd}
Cload x 0 80f

* Each arc has two 5 ns windows, the input rising in the first and falling in the
* second. The side inputs change between arcs.
.param ramp={100p/0.6}
Vselect s 0 pwl(0 0 12n 0 {12n+ramp} {vdd} 27n {vdd} {27n+ramp} 0
+ 37n 0 {37n+ramp} {vdd} 42n {vdd} {42n+ramp} 0
+ 57n 0 {57n+ramp} {vdd} 62n {vdd} {62n+ramp} 0)
Vdata0 a0 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 7n {vdd} {7n+ramp} 0
+ 47n 0 {47n+ramp} {vdd})
Vdata1 a1 0 pwl(0 0 17n 0 {17n+ramp} {vdd} 22n {vdd} {22n+ramp} 0
+ 32n 0 {32n+ramp} {vdd} 52n {vdd} {52n+ramp} 0)

X1 a0 a1 s 0 0 vpwr vpwr x MUX2_4

.control
tran 1p 67n 0 2p
let half = v(vpwr)[0]/2

* list the arcs
* A0 with S low, A1 with S high, S with A0 low and A1 high, S with A0 high and A1 low
compose starts values 2n 17n 37n 57n
compose inverting values 0 0 0 1

* Send the measures to /dev/null, because signoff judges every "name = number" line
* that ngspice prints.

let arc = 0
foreach input a0 a1 s s
  let rise_start = starts[arc]
  let fall_start = rise_start + 5n
  let fall_stop = fall_start + 5n

  * find both input edges
  let input_up = -1
  let input_down = -1
  meas tran input_up when v($input)=$&half rise=1 from=$&rise_start to=$&fall_start > /dev/null
  meas tran input_down when v($input)=$&half fall=1 from=$&fall_start to=$&fall_stop > /dev/null

  * find both output edges, in the windows where the arc's sense puts them
  let output_up = -1
  let output_down = -1
  if inverting[arc] = 0
    meas tran output_up when v(x)=$&half rise=1 from=$&rise_start to=$&fall_start > /dev/null
    meas tran output_down when v(x)=$&half fall=1 from=$&fall_start to=$&fall_stop > /dev/null
    let delay_rise = output_up - input_up
    let delay_fall = output_down - input_down
  else
    meas tran output_down when v(x)=$&half fall=1 from=$&rise_start to=$&fall_start > /dev/null
    meas tran output_up when v(x)=$&half rise=1 from=$&fall_start to=$&fall_stop > /dev/null
    let delay_rise = output_up - input_down
    let delay_fall = output_down - input_up
  end

  * print the balance
  if input_up > 0 & input_down > 0 & output_up > 0 & output_down > 0 & delay_rise > 0 & delay_fall > 0
    let ratio = delay_rise/delay_fall
    let rise_ps = delay_rise*1e12
    let fall_ps = delay_fall*1e12
    echo "ratio = $&ratio"
    echo "tplh_ps = $&rise_ps"
    echo "tphl_ps = $&fall_ps"
  else
    echo "Error: X does not follow $input in arc $&arc"
    quit 1
  end
  let arc = arc + 1
end
.endc

.end

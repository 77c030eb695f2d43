* VDDL sweep of CELL

* The sizing runner writes corner.inc and cell.spice and puts the cell's name for CELL.
.include corner.inc
.include steps.inc
.include cell.spice

.param vddl = {vddl_nominal * vddl_scale}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 pulse(0 {vddl} 0.5u 100p 100p 499.9n 1u)
xcell a x vdd vddl vss CELL
cload x 0 5f

* One line per step of nominal VDDL. X is read 1 ns before each input edge, so a
* level past its threshold there was reached in time. The least levels of Q1 and Q2
* show how far the turning-off pull-down drives its node below VSS. A netlist
* without those node names, such as the extraction of a faulted layout, sets inner
* to 0, and the line then holds zeros in their place. The count of
* X's crossings of VDD/2 is one for each input edge when X does not glitch.
.control
let step = 0
while step < steps
  let nominal = first - step_size * step
  alterparam vddl_nominal = $&nominal
  reset
  tran 0.5n 2.5u
  meas tran x0 find v(x) at=0.499u
  meas tran x1 find v(x) at=0.999u
  meas tran x2 find v(x) at=1.499u
  meas tran x3 find v(x) at=1.999u
  meas tran x4 find v(x) at=2.499u
  if inner
    meas tran q1_min min v(xcell.q1)
    meas tran q2_min min v(xcell.q2)
  else
    let q1_min = 0
    let q2_min = 0
  end
  let half_x = 0.5 * v(vdd)[0]
  let above = v(x) gt half_x
  let points = length(above)
  let changes = abs(above[1,points - 1] - above[0,points - 2])
  let crossings = mean(changes) * length(changes)
  echo "step $&nominal $&x0 $&x1 $&x2 $&x3 $&x4 $&q1_min $&q2_min $&crossings"
  let step = step + 1
end
quit
.endc

.end

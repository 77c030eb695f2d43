* Edges of CELL from its DC points, at each step of nominal VDDL

* The sizing runner writes corner.inc, steps.inc and cell.spice and puts the cell's
* name for CELL.
.include corner.inc
.include steps.inc
.include cell.spice

.param vddl = {vddl_nominal * vddl_scale}
.param start = 0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 pulse({start * vddl} {(1 - start) * vddl} 50n 100p 100p 499.9n 1u)
xcell a x vdd vddl vss CELL
cload x 0 5f

* Each step runs from the DC point with A low and, where starts is 2, again from
* the DC point with A high. A's first edge comes 50 ns after the DC point and the
* run makes 'edges' edges. X, and Q1 and Q2 where the netlist names them, go to
* one wrdata file a run, which the runner judges. A netlist without those node
* names, such as the extraction of a faulted layout, sets inner to 0. Runs for
* delays set precise, which tightens the time step control.
.control
set wr_singlescale
let step = 0
while step < steps
  let nominal = first - step_size * step
  alterparam vddl_nominal = $&nominal
  let start = 0
  while start < starts
    alterparam start = $&start
    reset
    if precise
      option trtol=1 reltol=1e-4
    end
    let stop = 50e-9 + edges * 500e-9
    tran $&largest $&stop
    set step_name = "$&step"
    set start_name = "$&start"
    if inner
      wrdata step_{$step_name}_{$start_name}.txt v(x) v(xcell.q1) v(xcell.q2)
    else
      wrdata step_{$step_name}_{$start_name}.txt v(x)
    end
    echo "run $&step $&nominal $&start"
    let start = start + 1
  end
  let step = step + 1
end
quit
.endc

.end

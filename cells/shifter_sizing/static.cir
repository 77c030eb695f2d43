* CELL driven into each input state and left to settle

* The sizing runner writes corner.inc, timing.inc and cell.spice and puts the
* cell's name for CELL. timing.inc sets the times of the edges and holds the
* clock source whose corners set the time step.
.include corner.inc
.include timing.inc
.include cell.spice

.param vddl = {vddl_nominal * vddl_scale}
.param state = 0

* A rises and, for the state with A low, falls again. The cell starts from the
* DC point with A low, so each state is reached by an edge.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 pwl(0 0 {rise} 0 {rise + edge} {vddl} {fall} {vddl} {fall + edge} {state * vddl})
xcell a x vdd vddl vss CELL
cload x 0 5f

* Gear integration, as in the island_off deck
.control
set wr_singlescale
foreach state 0 1
  alterparam state = $state
  reset
  option method=gear
  tran $&largest $&stop
  let from_vdd = -i(vvdd)
  let from_vddl = -i(vvddl)
  wrdata static_{$state}.txt v(x) v(xcell.q1) v(xcell.q2) from_vdd from_vddl
  echo "state $state"
end
quit
.endc

.end

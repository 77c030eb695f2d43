* CELL with its VDDL island ramped off, A held low or following VDDL down

* The sizing runner writes corner.inc, timing.inc and cell.spice and puts the
* cell's name for CELL. timing.inc sets the times of the edges and the ramp, and
* holds the clock source whose corners set the time step.
.include corner.inc
.include timing.inc
.include cell.spice

.param vddl = {vddl_nominal * vddl_scale}
.param follow = 0

* A rises, and falls again where it is held low. The ramp follows a hold of the
* state, and A follows VDDL down where follow is 1.
vvdd vdd 0 {vdd}
vvddl vddl 0 pwl(0 {vddl} {ramp_start} {vddl} {ramp_end} 0)
vvss vss 0 0
va a 0 pwl(0 0 {rise} 0 {rise + edge} {vddl} {fall} {vddl} {fall + edge} {follow * vddl}
+ {ramp_start} {follow * vddl} {ramp_end} 0)
xcell a x vdd vddl vss CELL
cload x 0 5f

* Gear integration, because the trapezoidal rule rang on the steps of a
* millisecond long after the edges and stopped a run for a time step too small.
.control
set wr_singlescale
foreach follow 0 1
  alterparam follow = $follow
  reset
  option method=gear
  tran $&largest $&stop
  let from_vdd = -i(vvdd)
  wrdata island_off_{$follow}.txt v(x) v(xcell.q1) v(xcell.q2) from_vdd
  echo "case $follow"
end
quit
.endc

.end

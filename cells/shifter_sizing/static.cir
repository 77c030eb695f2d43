* DC points of CELL in both input states

* The sizing runner writes corner.inc and cell.spice and puts the cell's name for CELL.
.include corner.inc
.include cell.spice

.param vddl = {vddl_nominal * vddl_scale}
.param a_high = 0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 {a_high * vddl}
xcell a x vdd vddl vss CELL
cload x 0 5f

.control
foreach state 0 1
  alterparam a_high = $state
  reset
  op
  let out = v(x)
  let q1_low = v(xcell.q1)
  let q1_high = v(vdd) - v(xcell.q1)
  let q2_low = v(xcell.q2)
  let q2_high = v(vdd) - v(xcell.q2)
  let from_vdd = -i(vvdd)
  let from_vddl = -i(vvddl)
  echo "state $state $&out $&q1_low $&q1_high $&q2_low $&q2_high $&from_vdd $&from_vddl"
end
quit
.endc

.end

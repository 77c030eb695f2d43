* DC points of daxlate_lshc_1 in both input states

.include corner.inc
.include daxlate_lshc_1.spice

.param vddl_nominal = 0.60
.param vddl = {vddl_nominal * vddl_scale}
.param a_high = 0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 {a_high * vddl}
xcell a x vdd vddl vss daxlate_lshc_1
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

* CELL with one supply at 0 V

* The sizing runner writes corner.inc and cell.spice and puts the cell's name for CELL.
.include corner.inc
.include cell.spice

.param vddl = {vddl_nominal * vddl_scale}
.param vdd_on = 1
.param vddl_on = 0

vvdd vdd 0 {vdd_on * vdd}
vvddl vddl 0 {vddl_on * vddl}
vvss vss 0 0
va a 0 0
xcell a x vdd vddl vss CELL
cload x 0 5f

.control
alterparam vdd_on = 1
alterparam vddl_on = 0
reset
op
let out = v(x)
let from_vdd = -i(vvdd)
let from_vddl = -i(vvddl)
echo "supply vddl_off $&out $&from_vdd $&from_vddl"
alterparam vdd_on = 0
alterparam vddl_on = 1
reset
op
let out = v(x)
let from_vdd = -i(vvdd)
let from_vddl = -i(vvddl)
echo "supply vdd_off $&out $&from_vdd $&from_vddl"
quit
.endc

.end

* A-to-X delay of CELL at the nominal VDDL

* The sizing runner writes corner.inc and cell.spice and puts the cell's name for CELL.
.include corner.inc
.include cell.spice

.param vddl = {vddl_nominal * vddl_scale}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
va a 0 pulse(0 {vddl} 0.5u 100p 100p 499.9n 1u)
xcell a x vdd vddl vss CELL
cload x 0 5f

* Delays of the second period, from 50% of VDDL on A to 50% of VDD on X. The
* 10 ps step limit keeps the linear interpolation of the measures within a few ps.
.control
tran 10p 2.5u
let half_a = 0.5 * v(vddl)[0]
let half_x = 0.5 * v(vdd)[0]
meas tran rise_delay trig v(a) val=$&half_a rise=2 targ v(x) val=$&half_x rise=2
meas tran fall_delay trig v(a) val=$&half_a fall=2 targ v(x) val=$&half_x fall=2
echo "delay $&rise_delay $&fall_delay"
quit
.endc

.end

* qserl_inv_1 at ss: delay and slew of the Y fall from A rising, slew 0.5 ns, 10 fF, window 20 ns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.include qserl_inv_1.spice

* A between 0.23 and 0.905 of vdd, load in F
.param vdd=1.6 lo={0.23*vdd} hi={0.905*vdd} load=10f

* static-mode supplies
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}
VPC pc 0 {vdd}
VVGND vgnd 0 0
VVNB vnb 0 0
VPCB pcb 0 0

X1 a pc pcb vgnd vnb vpb vpwr y qserl_inv_1
CY y 0 {load}

* A settled at its DC operating point, then rises from 0.725 to 1.975 ns
VA a 0 PWL(0 {lo} 0.725n {lo} 1.975n {hi})

.options reltol=1e-4
* run 100 ps past the window so that the reads at its end fall inside the run
.tran 1p 22.7n 0 5p

.control
set num_threads=1
run

* The thresholds follow Y's own swing in this run, from its operating point to the end of the
* window, so the measures run here rather than as .meas lines.
meas tran y_start find v(y) at=0
meas tran y_end find v(y) at=22.6n
let y_low = min(y_start, y_end)
let y_high = max(y_start, y_end)
let y_30 = y_low + 0.3*(y_high - y_low)
let y_50 = y_low + 0.5*(y_high - y_low)
let y_70 = y_low + 0.7*(y_high - y_low)

meas tran delay_s trig at=1.35n targ v(y) val=$&y_50 fall=1
meas tran slew_s trig v(y) val=$&y_70 fall=1 targ v(y) val=$&y_30 fall=1
let delay_ns = 1e9*delay_s
let slew_ns = 1e9*slew_s
print delay_ns
print slew_ns
quit
.endc

.end

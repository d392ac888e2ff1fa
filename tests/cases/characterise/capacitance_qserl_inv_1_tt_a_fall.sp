* qserl_inv_1 at tt: capacitance of A on its falling edge, slew 0.1 ns, 1 fF on Y, window 20 ns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include qserl_inv_1.spice

* A between 0.23 and 0.905 of vdd, load in F
.param vdd=1.8 lo={0.23*vdd} hi={0.905*vdd} load=1f

* static-mode supplies
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}
VPC pc 0 {vdd}
VVGND vgnd 0 0
VVNB vnb 0 0
VPCB pcb 0 0

X1 a pc pcb vgnd vnb vpb vpwr y qserl_inv_1
CY y 0 {load}

* A settled at its DC operating point, then falls from 0.225 to 0.475 ns
VA a 0 PWL(0 {hi} 0.225n {hi} 0.475n {lo})

.options reltol=1e-4
* run 100 ps past the window so that the reads at its end fall inside the run
.tran 1p 20.7n 0 5p

* charge from A's source from 0 to the end of the window (20.6 ns), less the current left
* flowing at its end
.meas tran q_a integ i(va) from=0 to=20.6n
.meas tran i_a find i(va) at=20.6n
.meas tran charge_fc param='-1e15*(q_a - 20.6e-9*i_a)'
.meas tran capacitance_pf param='-1e-3*charge_fc/(hi - lo)'

.control
set num_threads=1
run
quit
.endc

.end

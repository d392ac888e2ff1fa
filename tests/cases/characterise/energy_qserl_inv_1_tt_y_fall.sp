* qserl_inv_1 at tt: energy of the Y fall from A rising, slew 0.1 ns, 5 fF, window 20 ns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include qserl_inv_1.spice

* A between 0.23 and 0.905 of vdd, load in F
.param vdd=1.8 lo={0.23*vdd} hi={0.905*vdd} load=5f

* static-mode supplies
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}
VPC pc 0 {vdd}
VVGND vgnd 0 0
VVNB vnb 0 0
VPCB pcb 0 0

X1 a pc pcb vgnd vnb vpb vpwr y qserl_inv_1
CY y 0 {load}

* A settled at its DC operating point, then rises from 0.225 to 0.475 ns
VA a 0 PWL(0 {lo} 0.225n {lo} 0.475n {hi})

.options reltol=1e-4
* run 100 ps past the window so that the reads at its end fall inside the run
.tran 1p 20.7n 0 5p

* charge from 0 to the end of the window (20.6 ns), less the current left flowing at its
* end; VGND, VNB and PCB sit at 0 V and add nothing. A source's current is positive into
* its + node, so the charge it delivers is the negative of the integral.
.meas tran q_vpwr integ i(vvpwr) from=0 to=20.6n
.meas tran q_vpb integ i(vvpb) from=0 to=20.6n
.meas tran q_pc integ i(vpc) from=0 to=20.6n
.meas tran i_vpwr find i(vvpwr) at=20.6n
.meas tran i_vpb find i(vvpb) at=20.6n
.meas tran i_pc find i(vpc) at=20.6n
.meas tran delivered_pj param='-1e12*vdd*((q_vpwr - 20.6e-9*i_vpwr) + (q_vpb - 20.6e-9*i_vpb) + (q_pc - 20.6e-9*i_pc))'
.meas tran energy_pj param='delivered_pj'

.control
set num_threads=1
run
quit
.endc

.end

* inv_1 at tt: what the supplies deliver on the Y rise into 100 fF, slew 0.1 ns, window 5 ns, for a check against C vdd^2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include inv_1.spice

* load in F
.param vdd=1.8 load=100f

* static-mode supplies
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}
VPC pc 0 {vdd}
VVGND vgnd 0 0
VVNB vnb 0 0
VPCB pcb 0 0

X1 a pc pcb vgnd vnb vpb vpwr y inv_1
CY y 0 {load}

* A settled at its DC operating point, then falls from 0.225 to 0.475 ns
VA a 0 PWL(0 {vdd} 0.225n {vdd} 0.475n 0)

.options reltol=1e-4
.tran 1p 5.7n 0 5p

* charge from 0 to the end of the window (5.6 ns), less the current left flowing at its
* end; VGND, VNB and PCB sit at 0 V and add nothing. A source's current is positive into
* its + node, so the charge it delivers is the negative of the integral.
.meas tran q_vpwr integ i(vvpwr) from=0 to=5.6n
.meas tran q_vpb integ i(vvpb) from=0 to=5.6n
.meas tran q_pc integ i(vpc) from=0 to=5.6n
.meas tran i_vpwr find i(vvpwr) at=5.6n
.meas tran i_vpb find i(vvpb) at=5.6n
.meas tran i_pc find i(vpc) at=5.6n
.meas tran delivered_pj param='-1e12*vdd*((q_vpwr - 5.6e-9*i_vpwr) + (q_vpb - 5.6e-9*i_vpb) + (q_pc - 5.6e-9*i_pc))'
* the load's C vdd^2 comes off the output's rise
.meas tran energy_pj param='delivered_pj - 1e12*load*vdd*vdd'

.control
set num_threads=1
run
quit
.endc

.end

* qserl_inv_1 at tt: energy of the Y rise from A falling, slew 0.1 ns, 5 fF, window 20 us,
* long enough for every supply current to settle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include qserl_inv_1.spice

* static-mode supplies at 1.8 V
VVPWR vpwr 0 1.8
VVPB vpb 0 1.8
VPC pc 0 1.8
VVGND vgnd 0 0
VVNB vnb 0 0
VPCB pcb 0 0

X1 a pc pcb vgnd vnb vpb vpwr y qserl_inv_1
CY y 0 5f

* A between 0.23 and 0.905 of vdd (0.414 and 1.629 V), settled high, then falls from 0.225 to 0.475 ns
VA a 0 PWL(0 1.629 0.225n 1.629 0.475n 0.414)

* a tight truncation error keeps the steps short through the edge and the creep after it
.options reltol=1e-4 method=gear trtol=0.15

.control
set num_threads=1

* leakage of the final state, A held low, as the leakage groups take it at a gmin of 1e-15 S
alter @va[pwl] = [ 0 0.414 1 0.414 ]
option gmin=1e-15
op
let leakage_w = -(1.8*i(vvpwr) + 1.8*i(vvpb) + 1.8*i(vpc) + 0.414*i(va))

* the state that the transient settles to, at its own gmin
option gmin=1e-12
op
let settled_vpwr = i(vvpwr)
let settled_vpb = i(vvpb)
let settled_pc = i(vpc)
alter @va[pwl] = [ 0 1.629 0.225n 1.629 0.475n 0.414 ]

* run 100 ps past the window so that the reads at its end fall inside the run
tran 1p 20000.7n 0 20n

* charge from 0 to the end of the window (20000.6 ns); VGND, VNB and PCB sit at 0 V and add
* nothing. A source's current is positive into its + node, so the charge it delivers is the
* negative of the integral.
meas tran q_vpwr integ i(vvpwr) from=0 to=20000.6n
meas tran q_vpb integ i(vvpb) from=0 to=20000.6n
meas tran q_pc integ i(vpc) from=0 to=20000.6n
meas tran i_vpwr find i(vvpwr) at=20000.6n
meas tran i_vpb find i(vvpb) at=20000.6n
meas tran i_pc find i(vpc) at=20000.6n
let delivered_pj = -1e12*1.8*(q_vpwr + q_vpb + q_pc)

* less the settled leakage over the window, and the load's C vdd^2 off the output's rise
let energy_pj = delivered_pj - 1e12*op1.leakage_w*20000.6e-9 - 1e12*5e-15*1.8^2

* less each supply's own current at the end of the window instead, as the characteriser did before
let energy_end_pj = delivered_pj + 1e12*1.8*20000.6e-9*(i_vpwr + i_vpb + i_pc) - 1e12*5e-15*1.8^2

* each supply current at the end of the window against its settled value, in % of the largest
* settled supply current (PC's), since VPWR settles to no current at all
let unsettled_vpwr_pct = 100*abs(i_vpwr - op2.settled_vpwr)/abs(op2.settled_pc)
let unsettled_vpb_pct = 100*abs(i_vpb - op2.settled_vpb)/abs(op2.settled_pc)
let unsettled_pc_pct = 100*abs(i_pc - op2.settled_pc)/abs(op2.settled_pc)
print energy_pj energy_end_pj unsettled_vpwr_pct unsettled_vpb_pct unsettled_pc_pct
quit
.endc

.end

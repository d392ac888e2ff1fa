* inv_1 at tt: delay and slew of the Y rise from A falling, slew 0.1 ns, 5 fF, window 2 ns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include inv_1.spice

* load in F
.param vdd=1.8 load=5f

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
.tran 1p 2.7n 0 2p

* rails as the reference, 0.54, 0.9 and 1.26 V
.meas tran delay_s trig at=0.35n targ v(y) val=0.9 rise=1
.meas tran slew_s trig v(y) val=0.54 rise=1 targ v(y) val=1.26 rise=1
.meas tran delay_ns param='1e9*delay_s'
.meas tran slew_ns param='1e9*slew_s'

.control
set num_threads=1
run
quit
.endc

.end

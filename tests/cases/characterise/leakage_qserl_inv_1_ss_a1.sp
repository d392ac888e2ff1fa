* qserl_inv_1 at ss: leakage with A held high at 0.905 vdd
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.include qserl_inv_1.spice

.param vdd=1.6 hi={0.905*vdd}

* static-mode supplies
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}
VPC pc 0 {vdd}
VVGND vgnd 0 0
VVNB vnb 0 0
VPCB pcb 0 0
VA a 0 {hi}

X1 a pc pcb vgnd vnb vpb vpwr y qserl_inv_1

* gmin taken down from 1e-12 S, whose current across every junction would count as leakage
.options gmin=1e-18

.control
set num_threads=1
op

* power delivered by each source, A's included, in nW
let p_vpwr = -1e9*v(vpwr)*i(vvpwr)
let p_vpb = -1e9*v(vpb)*i(vvpb)
let p_pc = -1e9*v(pc)*i(vpc)
let p_vgnd = -1e9*v(vgnd)*i(vvgnd)
let p_vnb = -1e9*v(vnb)*i(vvnb)
let p_pcb = -1e9*v(pcb)*i(vpcb)
let p_a = -1e9*v(a)*i(va)
let leakage_nw = p_vpwr + p_vpb + p_pc + p_vgnd + p_vnb + p_pcb + p_a
print v(y) p_vpwr p_vpb p_pc p_a
print leakage_nw
quit
.endc

.end

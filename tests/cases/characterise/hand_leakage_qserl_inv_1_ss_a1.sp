* qserl_inv_1 at ss with A held high: the one vdd supply's current, for a check of the leakage deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.include qserl_inv_1.spice

.param vdd=1.6 hi={0.905*vdd}

* VPWR, VPB and PC on one source, the grounds on the reference node
VDD vdd 0 {vdd}
VA a 0 {hi}

X1 a vdd 0 0 0 vdd vdd y qserl_inv_1

.options gmin=1e-18

.control
set num_threads=1
op
let i_vdd_na = -1e9*i(vdd)
let i_a_na = -1e9*i(va)
print i_vdd_na
print i_a_na
quit
.endc

.end

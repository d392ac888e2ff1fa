* qserl_inv_1 chain of six at tt in adiabatic mode, T = 12.5 ns, successive phases, A from the rails: worst held levels with 10 fF on each output
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include qserl_inv_1.spice

.param vdd=1.8 load=10f

* power clocks, stage k delayed by k T
VPC0 pc0 0 PULSE(0 {vdd} 0 12.5n 12.5n 12.5n 50n)
VPCB0 pcb0 0 PULSE({vdd} 0 0 12.5n 12.5n 12.5n 50n)
VPC1 pc1 0 PULSE(0 {vdd} 12.5n 12.5n 12.5n 12.5n 50n)
VPCB1 pcb1 0 PULSE({vdd} 0 12.5n 12.5n 12.5n 12.5n 50n)
VPC2 pc2 0 PULSE(0 {vdd} 25n 12.5n 12.5n 12.5n 50n)
VPCB2 pcb2 0 PULSE({vdd} 0 25n 12.5n 12.5n 12.5n 50n)
VPC3 pc3 0 PULSE(0 {vdd} 37.5n 12.5n 12.5n 12.5n 50n)
VPCB3 pcb3 0 PULSE({vdd} 0 37.5n 12.5n 12.5n 12.5n 50n)
VPC4 pc4 0 PULSE(0 {vdd} 50n 12.5n 12.5n 12.5n 50n)
VPCB4 pcb4 0 PULSE({vdd} 0 50n 12.5n 12.5n 12.5n 50n)
VPC5 pc5 0 PULSE(0 {vdd} 62.5n 12.5n 12.5n 12.5n 50n)
VPCB5 pcb5 0 PULSE({vdd} 0 62.5n 12.5n 12.5n 12.5n 50n)
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}

* chain
X0 a pc0 pcb0 0 0 vpb vpwr y0 qserl_inv_1
X1 y0 pc1 pcb1 0 0 vpb vpwr y1 qserl_inv_1
X2 y1 pc2 pcb2 0 0 vpb vpwr y2 qserl_inv_1
X3 y2 pc3 pcb3 0 0 vpb vpwr y3 qserl_inv_1
X4 y3 pc4 pcb4 0 0 vpb vpwr y4 qserl_inv_1
X5 y4 pc5 pcb5 0 0 vpb vpwr y5 qserl_inv_1
CY0 y0 0 {load}
CY1 y1 0 {load}
CY2 y2 0 {load}
CY3 y3 0 {load}
CY4 y4 0 {load}
CY5 y5 0 {load}

* A: 0 0 0 0 1 0 1 1 1 0 0 1 0 1 0, 50 ps edges 43.75 ns into the cycle before
VA a 0 PWL(0 0
+ 193.75n 0 193.8n {vdd}
+ 243.75n {vdd} 243.8n 0
+ 293.75n 0 293.8n {vdd}
+ 443.75n {vdd} 443.8n 0
+ 543.75n 0 543.8n {vdd}
+ 593.75n {vdd} 593.8n 0
+ 643.75n 0 643.8n {vdd}
+ 693.75n {vdd} 693.8n 0)

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 25p 812.5n 0 0.25n

* stage 0, held 1
meas tran y0_2 min v(y0) from=100n to=150n
meas tran y0_2_start find v(y0) at=100n
meas tran y0_2_end find v(y0) at=150n
meas tran y0_3 min v(y0) from=150n to=200n
meas tran y0_3_start find v(y0) at=150n
meas tran y0_3_end find v(y0) at=200n
meas tran y0_10 min v(y0) from=500n to=550n
meas tran y0_10_start find v(y0) at=500n
meas tran y0_10_end find v(y0) at=550n
let high0_2 = min(y0_2, min(y0_2_start, y0_2_end))
let high0_3 = min(y0_3, min(y0_3_start, y0_3_end))
let high0_10 = min(y0_10, min(y0_10_start, y0_10_end))

* stage 0, held 0
meas tran y0_7 max v(y0) from=350n to=400n
meas tran y0_7_start find v(y0) at=350n
meas tran y0_7_end find v(y0) at=400n
meas tran y0_8 max v(y0) from=400n to=450n
meas tran y0_8_start find v(y0) at=400n
meas tran y0_8_end find v(y0) at=450n
let low0_7 = max(y0_7, max(y0_7_start, y0_7_end))
let low0_8 = max(y0_8, max(y0_8_start, y0_8_end))

* stage 1, held 0
meas tran y1_2 max v(y1) from=112.5n to=162.5n
meas tran y1_2_start find v(y1) at=112.5n
meas tran y1_2_end find v(y1) at=162.5n
meas tran y1_3 max v(y1) from=162.5n to=212.5n
meas tran y1_3_start find v(y1) at=162.5n
meas tran y1_3_end find v(y1) at=212.5n
meas tran y1_10 max v(y1) from=512.5n to=562.5n
meas tran y1_10_start find v(y1) at=512.5n
meas tran y1_10_end find v(y1) at=562.5n
let low1_2 = max(y1_2, max(y1_2_start, y1_2_end))
let low1_3 = max(y1_3, max(y1_3_start, y1_3_end))
let low1_10 = max(y1_10, max(y1_10_start, y1_10_end))

* stage 1, held 1
meas tran y1_7 min v(y1) from=362.5n to=412.5n
meas tran y1_7_start find v(y1) at=362.5n
meas tran y1_7_end find v(y1) at=412.5n
meas tran y1_8 min v(y1) from=412.5n to=462.5n
meas tran y1_8_start find v(y1) at=412.5n
meas tran y1_8_end find v(y1) at=462.5n
let high1_7 = min(y1_7, min(y1_7_start, y1_7_end))
let high1_8 = min(y1_8, min(y1_8_start, y1_8_end))

* stage 2, held 1
meas tran y2_2 min v(y2) from=125n to=175n
meas tran y2_2_start find v(y2) at=125n
meas tran y2_2_end find v(y2) at=175n
meas tran y2_3 min v(y2) from=175n to=225n
meas tran y2_3_start find v(y2) at=175n
meas tran y2_3_end find v(y2) at=225n
meas tran y2_10 min v(y2) from=525n to=575n
meas tran y2_10_start find v(y2) at=525n
meas tran y2_10_end find v(y2) at=575n
let high2_2 = min(y2_2, min(y2_2_start, y2_2_end))
let high2_3 = min(y2_3, min(y2_3_start, y2_3_end))
let high2_10 = min(y2_10, min(y2_10_start, y2_10_end))

* stage 2, held 0
meas tran y2_7 max v(y2) from=375n to=425n
meas tran y2_7_start find v(y2) at=375n
meas tran y2_7_end find v(y2) at=425n
meas tran y2_8 max v(y2) from=425n to=475n
meas tran y2_8_start find v(y2) at=425n
meas tran y2_8_end find v(y2) at=475n
let low2_7 = max(y2_7, max(y2_7_start, y2_7_end))
let low2_8 = max(y2_8, max(y2_8_start, y2_8_end))

* stage 3, held 0
meas tran y3_2 max v(y3) from=137.5n to=187.5n
meas tran y3_2_start find v(y3) at=137.5n
meas tran y3_2_end find v(y3) at=187.5n
meas tran y3_3 max v(y3) from=187.5n to=237.5n
meas tran y3_3_start find v(y3) at=187.5n
meas tran y3_3_end find v(y3) at=237.5n
meas tran y3_10 max v(y3) from=537.5n to=587.5n
meas tran y3_10_start find v(y3) at=537.5n
meas tran y3_10_end find v(y3) at=587.5n
let low3_2 = max(y3_2, max(y3_2_start, y3_2_end))
let low3_3 = max(y3_3, max(y3_3_start, y3_3_end))
let low3_10 = max(y3_10, max(y3_10_start, y3_10_end))

* stage 3, held 1
meas tran y3_7 min v(y3) from=387.5n to=437.5n
meas tran y3_7_start find v(y3) at=387.5n
meas tran y3_7_end find v(y3) at=437.5n
meas tran y3_8 min v(y3) from=437.5n to=487.5n
meas tran y3_8_start find v(y3) at=437.5n
meas tran y3_8_end find v(y3) at=487.5n
let high3_7 = min(y3_7, min(y3_7_start, y3_7_end))
let high3_8 = min(y3_8, min(y3_8_start, y3_8_end))

* stage 4, held 1
meas tran y4_2 min v(y4) from=150n to=200n
meas tran y4_2_start find v(y4) at=150n
meas tran y4_2_end find v(y4) at=200n
meas tran y4_3 min v(y4) from=200n to=250n
meas tran y4_3_start find v(y4) at=200n
meas tran y4_3_end find v(y4) at=250n
meas tran y4_10 min v(y4) from=550n to=600n
meas tran y4_10_start find v(y4) at=550n
meas tran y4_10_end find v(y4) at=600n
let high4_2 = min(y4_2, min(y4_2_start, y4_2_end))
let high4_3 = min(y4_3, min(y4_3_start, y4_3_end))
let high4_10 = min(y4_10, min(y4_10_start, y4_10_end))

* stage 4, held 0
meas tran y4_7 max v(y4) from=400n to=450n
meas tran y4_7_start find v(y4) at=400n
meas tran y4_7_end find v(y4) at=450n
meas tran y4_8 max v(y4) from=450n to=500n
meas tran y4_8_start find v(y4) at=450n
meas tran y4_8_end find v(y4) at=500n
let low4_7 = max(y4_7, max(y4_7_start, y4_7_end))
let low4_8 = max(y4_8, max(y4_8_start, y4_8_end))

* stage 5, held 0
meas tran y5_2 max v(y5) from=162.5n to=212.5n
meas tran y5_2_start find v(y5) at=162.5n
meas tran y5_2_end find v(y5) at=212.5n
meas tran y5_3 max v(y5) from=212.5n to=262.5n
meas tran y5_3_start find v(y5) at=212.5n
meas tran y5_3_end find v(y5) at=262.5n
meas tran y5_10 max v(y5) from=562.5n to=612.5n
meas tran y5_10_start find v(y5) at=562.5n
meas tran y5_10_end find v(y5) at=612.5n
let low5_2 = max(y5_2, max(y5_2_start, y5_2_end))
let low5_3 = max(y5_3, max(y5_3_start, y5_3_end))
let low5_10 = max(y5_10, max(y5_10_start, y5_10_end))

* stage 5, held 1
meas tran y5_7 min v(y5) from=412.5n to=462.5n
meas tran y5_7_start find v(y5) at=412.5n
meas tran y5_7_end find v(y5) at=462.5n
meas tran y5_8 min v(y5) from=462.5n to=512.5n
meas tran y5_8_start find v(y5) at=462.5n
meas tran y5_8_end find v(y5) at=512.5n
let high5_7 = min(y5_7, min(y5_7_start, y5_7_end))
let high5_8 = min(y5_8, min(y5_8_start, y5_8_end))

* worst held levels a stage
let high0 = min(high0_2, min(high0_3, high0_10))
let low0 = max(low0_7, low0_8)
let high1 = min(high1_7, high1_8)
let low1 = max(low1_2, max(low1_3, low1_10))
let high2 = min(high2_2, min(high2_3, high2_10))
let low2 = max(low2_7, low2_8)
let high3 = min(high3_7, high3_8)
let low3 = max(low3_2, max(low3_3, low3_10))
let high4 = min(high4_2, min(high4_3, high4_10))
let low4 = max(low4_7, low4_8)
let high5 = min(high5_7, high5_8)
let low5 = max(low5_2, max(low5_3, low5_10))

* wrong side of vdd/2
let wrong0 = (high0_2 lt 0.9) + (high0_3 lt 0.9) + (high0_10 lt 0.9) + (low0_7 gt 0.9) + (low0_8 gt 0.9)
let wrong1 = (low1_2 gt 0.9) + (low1_3 gt 0.9) + (low1_10 gt 0.9) + (high1_7 lt 0.9) + (high1_8 lt 0.9)
let wrong2 = (high2_2 lt 0.9) + (high2_3 lt 0.9) + (high2_10 lt 0.9) + (low2_7 gt 0.9) + (low2_8 gt 0.9)
let wrong3 = (low3_2 gt 0.9) + (low3_3 gt 0.9) + (low3_10 gt 0.9) + (high3_7 lt 0.9) + (high3_8 lt 0.9)
let wrong4 = (high4_2 lt 0.9) + (high4_3 lt 0.9) + (high4_10 lt 0.9) + (low4_7 gt 0.9) + (low4_8 gt 0.9)
let wrong5 = (low5_2 gt 0.9) + (low5_3 gt 0.9) + (low5_10 gt 0.9) + (high5_7 lt 0.9) + (high5_8 lt 0.9)

* figures in % of vdd over the chain
let high_min_pct = 100 * min(high0, min(high1, min(high2, min(high3, min(high4, high5))))) / 1.8
let low_max_pct = 100 * max(low0, max(low1, max(low2, max(low3, max(low4, low5))))) / 1.8
let wrong_held = wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5
print high_min_pct
print low_max_pct
print wrong_held
quit
.endc

.end

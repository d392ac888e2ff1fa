* qserl_inv_1 at tt in adiabatic mode, T = 25 ns, A from the rails: worst held levels of Y with 10 fF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include qserl_inv_1.spice

.param vdd=1.8 load=10f

* power clocks: rise, high, fall and low, 25 ns each
VPC pc 0 PULSE(0 {vdd} 0 25n 25n 25n 100n)
VPCB pcb 0 PULSE({vdd} 0 0 25n 25n 25n 100n)
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}

X1 a pc pcb 0 0 vpb vpwr y qserl_inv_1
CY y 0 {load}

* A a cycle of 100 ns: 0 0 0 0 1 0 1 1 1 0 0 1 0 1 0 (two cycles of warm-up, the walk over
* every triple, then four changing cycles). The value of cycle k is set by a 50 ps ramp 87.5 ns
* into cycle k-1, in the middle of its PC-low phase.
VA a 0 PWL(0 0
+ 387.5n 0 387.55n {vdd}
+ 487.5n {vdd} 487.55n 0
+ 587.5n 0 587.55n {vdd}
+ 887.5n {vdd} 887.55n 0
+ 1087.5n 0 1087.55n {vdd}
+ 1187.5n {vdd} 1187.55n 0
+ 1287.5n 0 1287.55n {vdd}
+ 1387.5n {vdd} 1387.55n 0)

.options method=gear reltol=1e-4

* Cycles 2 to 14 are scored, and Y is held where A equals its value of the cycle before:
* a 1 in cycles 2, 3 and 10 (A = 0), a 0 in cycles 7 and 8 (A = 1). Each held cycle is
* measured whole, from the start of its PC rise to the end of its PC-low phase. meas min and
* max can miss a window's end by a time step, so both ends are also found by interpolation.
.control
set num_threads=1
tran 50p 1500n 0 0.5n

* held 1
meas tran y2 min v(y) from=200n to=300n
meas tran y2_start find v(y) at=200n
meas tran y2_end find v(y) at=300n
meas tran y3 min v(y) from=300n to=400n
meas tran y3_start find v(y) at=300n
meas tran y3_end find v(y) at=400n
meas tran y10 min v(y) from=1000n to=1100n
meas tran y10_start find v(y) at=1000n
meas tran y10_end find v(y) at=1100n
let high_2 = min(y2, min(y2_start, y2_end))
let high_3 = min(y3, min(y3_start, y3_end))
let high_10 = min(y10, min(y10_start, y10_end))

* held 0
meas tran y7 max v(y) from=700n to=800n
meas tran y7_start find v(y) at=700n
meas tran y7_end find v(y) at=800n
meas tran y8 max v(y) from=800n to=900n
meas tran y8_start find v(y) at=800n
meas tran y8_end find v(y) at=900n
let low_7 = max(y7, max(y7_start, y7_end))
let low_8 = max(y8, max(y8_start, y8_end))

* figures in % of vdd, and the held cycles on the wrong side of vdd/2
let high_min_pct = 100 * min(high_2, min(high_3, high_10)) / 1.8
let low_max_pct = 100 * max(low_7, low_8) / 1.8
let wrong_held = (high_2 lt 0.9) + (high_3 lt 0.9) + (high_10 lt 0.9) + (low_7 gt 0.9) + (low_8 gt 0.9)
print high_min_pct
print low_max_pct
print wrong_held
quit
.endc

.end

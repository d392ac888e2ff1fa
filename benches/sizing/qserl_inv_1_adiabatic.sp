* qserl_inv_1 adiabatic mode: output extremes in every cycle of a fixed input sequence
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.include qserl_inv_1_sized.cdl

* finger width in um and fingers, per device
.param w_dp=1 m_dp=2 w_mp=1 m_mp=1 w_mn=1 m_mn=1 w_dn=0.9 m_dn=2

* supply in V, input levels as fractions of vdd, phase length in ns
.param vdd=1.6 lo=0 hi=1 phase=25 cycles=10
.csparam vdd=vdd lo=lo hi=hi phase=phase cycles=cycles

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
X1 a pc pcb vgnd vgnd vpwr vpwr y qserl_inv_1
CY y 0 10f

* a cycle is PC rising, high, falling and low, one phase each; PCB is its complement
VPC pc 0 PULSE(0 {vdd} 0 {phase*1n} {phase*1n} {phase*1n} {4*phase*1n})
VPCB pcb 0 PULSE({vdd} 0 0 {phase*1n} {phase*1n} {phase*1n} {4*phase*1n})

* A is 0 0 0 1 1 1 0 0 1 0, one bit a cycle, changed with a 50 ps ramp in the middle of PC low
VBIT bit 0 PWL(0 0
+ {3.5*phase*1n} 0 {3.5*phase*1n+50p} 0
+ {7.5*phase*1n} 0 {7.5*phase*1n+50p} 0
+ {11.5*phase*1n} 0 {11.5*phase*1n+50p} 1
+ {15.5*phase*1n} 1 {15.5*phase*1n+50p} 1
+ {19.5*phase*1n} 1 {19.5*phase*1n+50p} 1
+ {23.5*phase*1n} 1 {23.5*phase*1n+50p} 0
+ {27.5*phase*1n} 0 {27.5*phase*1n+50p} 0
+ {31.5*phase*1n} 0 {31.5*phase*1n+50p} 1
+ {35.5*phase*1n} 1 {35.5*phase*1n+50p} 0)
BA a 0 V = {vdd*lo} + {vdd*(hi-lo)}*v(bit)

.tran {phase*2p} {4*cycles*phase*1n}

.control
set num_threads=1
run

* per cycle: the input bit, and the extremes of Y over the whole cycle and after the PC rise
print cycles
let cycle = 4*phase*1e-9
let k = 0
while k < cycles
  let t_start = k*cycle
  let t_risen = t_start + phase*1e-9
  let t_middle = t_start + 2*phase*1e-9
  let t_end = t_start + cycle
  meas tran bit_v find v(bit) at=$&t_middle
  meas tran whole_min_v min v(y) from=$&t_start to=$&t_end
  meas tran whole_max_v max v(y) from=$&t_start to=$&t_end
  meas tran late_min_v min v(y) from=$&t_risen to=$&t_end
  meas tran late_max_v max v(y) from=$&t_risen to=$&t_end
  let whole_min = whole_min_v/vdd
  let whole_max = whole_max_v/vdd
  let late_min = late_min_v/vdd
  let late_max = late_max_v/vdd
  echo "a_c$&k = $&bit_v"
  echo "y_min_c$&k = $&whole_min"
  echo "y_max_c$&k = $&whole_max"
  echo "y_min_late_c$&k = $&late_min"
  echo "y_max_late_c$&k = $&late_max"
  let k = k + 1
end
.endc

.end

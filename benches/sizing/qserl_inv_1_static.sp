* qserl_inv_1 static mode: output levels, delays and leakage at one pair of input levels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.include qserl_inv_1_sized.cdl

* finger width in um and fingers, per device
.param w_dp=1 m_dp=2 w_mp=1 m_mp=1 w_mn=1 m_mn=1 w_dn=0.9 m_dn=2

* supply in V, input levels as fractions of vdd, step in ns; timing=1 adds delays, slews and
* leakage, which the run on loading leaves out because a cold cell from the rails may not cross them
.param vdd=1.6 lo=0 hi=1 step=10 timing=0
.csparam vdd=vdd lo=lo hi=hi step=step timing=timing

* static mode: PC on VPWR, PCB on VGND
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
X1 a vpwr vgnd vgnd vgnd vpwr vpwr y qserl_inv_1
CY y 0 10f

* A low, high, low, one step each, with 50 ps ramps
VBIT bit 0 PWL(0 0 {step*1n} 0 {step*1n+50p} 1 {2*step*1n} 1 {2*step*1n+50p} 0)
BA a 0 V = {vdd*lo} + {vdd*(hi-lo)}*v(bit)

.tran 5p {3*step*1n}

.control
set num_threads=1

* leakage from VPWR and PC together, A held at each level
if timing > 0
  dc vbit 0 1 1
  let leak_a_low_na = -1e9*i(vpwr)[0]
  let leak_a_high_na = -1e9*i(vpwr)[1]
  print leak_a_low_na
  print leak_a_high_na
end

* levels at the end of the high and the final low step
run
let t_low = 2*step*1e-9
meas tran y_low_v find v(y) at=$&t_low
let y_low = y_low_v/vdd
let y_high = v(y)[length(time)-1]/vdd
print y_low
print y_high

* delays at 50% and slews from 30% to 70% of the input swing
if timing > 0
  let v_mid = vdd*(lo + hi)/2
  let v_30 = vdd*(lo + 0.3*(hi - lo))
  let v_70 = vdd*(lo + 0.7*(hi - lo))
  meas tran fall_s trig v(a) val=$&v_mid rise=1 targ v(y) val=$&v_mid fall=1
  meas tran rise_s trig v(a) val=$&v_mid fall=1 targ v(y) val=$&v_mid rise=1
  meas tran fall_slew_s trig v(y) val=$&v_70 fall=1 targ v(y) val=$&v_30 fall=1
  meas tran rise_slew_s trig v(y) val=$&v_30 rise=1 targ v(y) val=$&v_70 rise=1
  let t_fall_ns = 1e9*fall_s
  let t_rise_ns = 1e9*rise_s
  let slew_fall_ns = 1e9*fall_slew_s
  let slew_rise_ns = 1e9*rise_slew_s
  print t_fall_ns
  print t_rise_ns
  print slew_fall_ns
  print slew_rise_ns
end
.endc

.end

middle-stage delays, conversion code and CPU time of a 33-stage line of extracted three-stage tiles

* CORNER
@HEADER@

.include "@NETLIST@"

* SUPPLY AND EDGES
* The stop follows the start by 700 ps. At ss_125C the start edge has left s3
* by then, so stage 1 is measured before any stage can freeze. Further down
* the line the faster stop overtakes the start and freezes it, which gives the
* code. The check fails the run if the stop reaches stage 2 first.
Vsupply vdd 0 {vdd}
Vstart s0 0 pulse(0 {vdd} 100p 20p 20p 10n 20n)
Vstop f0 0 pulse(0 {vdd} 800p 20p 20p 10n 20n)

* LINE
Xtile0 s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd 0 tdc_stage3
Xtile1 s3 f3 s4 f4 s5 f5 s6 f6 hb3 hb4 hb5 vdd 0 tdc_stage3
Xtile2 s6 f6 s7 f7 s8 f8 s9 f9 hb6 hb7 hb8 vdd 0 tdc_stage3
Xtile3 s9 f9 s10 f10 s11 f11 s12 f12 hb9 hb10 hb11 vdd 0 tdc_stage3
Xtile4 s12 f12 s13 f13 s14 f14 s15 f15 hb12 hb13 hb14 vdd 0 tdc_stage3
Xtile5 s15 f15 s16 f16 s17 f17 s18 f18 hb15 hb16 hb17 vdd 0 tdc_stage3
Xtile6 s18 f18 s19 f19 s20 f20 s21 f21 hb18 hb19 hb20 vdd 0 tdc_stage3
Xtile7 s21 f21 s22 f22 s23 f23 s24 f24 hb21 hb22 hb23 vdd 0 tdc_stage3
Xtile8 s24 f24 s25 f25 s26 f26 s27 f27 hb24 hb25 hb26 vdd 0 tdc_stage3
Xtile9 s27 f27 s28 f28 s29 f29 s30 f30 hb27 hb28 hb29 vdd 0 tdc_stage3
Xtile10 s30 f30 s31 f31 s32 f32 s33 f33 hb30 hb31 hb32 vdd 0 tdc_stage3

.control
set num_threads=1

* At ss_125C the stop leaves f33 near 6.6 ns behind the boundary gates' loads.
* The check fails the run if f33 has not risen by the end.
tran 5p 8n

* DELAYS
meas tran slow_delay trig v(s1) val=0.9 rise=1 targ v(s2) val=0.9 rise=1
meas tran fast_delay trig v(f1) val=0.9 rise=1 targ v(f2) val=0.9 rise=1
meas tran start_out when v(s3)=0.9 rise=1
meas tran stop_stage2 when v(f2)=0.9 rise=1
meas tran stop_out when v(f33)=0.9 rise=1
let slow_delay_ps = slow_delay * 1e12
let fast_delay_ps = fast_delay * 1e12
print slow_delay_ps fast_delay_ps

* EDGES CLEAR
let freeze_clearance_ps = (stop_stage2 - start_out) * 1e12
let stop_settle_ps = (time[length(time) - 1] - stop_out) * 1e12
let simulated_ns = time[length(time) - 1] * 1e9
print freeze_clearance_ps stop_settle_ps simulated_ns

* CODE
let last = length(time) - 1
let half_rail = v(vdd)[last] / 2
let code = 0
* gt, since > on a control line would redirect the output
foreach stage 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  let code = code + (v(s$stage)[last] gt half_rail)
end
print code

* CPU TIME
rusage all
.endc
.end

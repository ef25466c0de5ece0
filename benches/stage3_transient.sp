middle-stage delays and CPU time of one transient of the extracted three-stage tile

* CORNER
@HEADER@

.include "@NETLIST@"

* SUPPLY AND EDGES
* The stop follows the start by 700 ps. At ss_125C the start edge has left s3
* by then, so no stage of the tile freezes and both lines run their length.
* The check fails the run if the stop reaches stage 2 first.
Vsupply vdd 0 {vdd}
Vstart s0 0 pulse(0 {vdd} 100p 20p 20p 10n 20n)
Vstop f0 0 pulse(0 {vdd} 800p 20p 20p 10n 20n)
Xtile s0 f0 s1 f1 s2 f2 s3 f3 qb0 qb1 qb2 vdd 0 tdc_stage3

.control
set num_threads=1
tran 5p 1.4n

* DELAYS
meas tran slow_delay trig v(s1) val=0.9 rise=1 targ v(s2) val=0.9 rise=1
meas tran fast_delay trig v(f1) val=0.9 rise=1 targ v(f2) val=0.9 rise=1
meas tran start_out when v(s3)=0.9 rise=1
meas tran stop_out when v(f3)=0.9 rise=1
meas tran stop_stage2 when v(f2)=0.9 rise=1
let slow_delay_ps = slow_delay * 1e12
let fast_delay_ps = fast_delay * 1e12
print slow_delay_ps fast_delay_ps

* EDGES CLEAR
* s3 must rise before the stop reaches stage 2, and f3 must rise inside the run.
let freeze_clearance_ps = (stop_stage2 - start_out) * 1e12
let stop_settle_ps = (time[length(time) - 1] - stop_out) * 1e12
let simulated_ns = time[length(time) - 1] * 1e9
print freeze_clearance_ps stop_settle_ps simulated_ns

* CPU TIME
rusage all
.endc
.end

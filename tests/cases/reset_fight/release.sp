reset release transient, start falling with the stop still high
@HEADER@
.include "@FREEZE_FILE@"
.include "@LATCH_FILE@"
.include "@PULLDOWN_FILE@"

* SUPPLY AND CONTROLS
Vsupply vdd 0 {vdd}
Vstart s_in 0 pulse({vdd} 0 1n 100p 100p 1 2)
Vstop f_in 0 {vdd}
Vfreeze fz 0 0

* HELD STAGE
Vhold held_out 0 {vdd}
Xheld s_in fz held_sm held_out vdd 0 @FREEZE@
Xheld_keeper held_out f_in fz held_sm held_weak held_fb vdd 0 @LATCH@
Xheld_pulldown held_weak vdd 0 @PULLDOWN@

* RELEASED STAGE
* Starts as a passed stage, sm low and s_out high, latched by the keeper.
Xfree s_in fz free_sm free_out vdd 0 @FREEZE@
Xfree_keeper free_out f_in fz free_sm free_weak free_fb vdd 0 @LATCH@
Xfree_pulldown free_weak vdd 0 @PULLDOWN@
.ic v(free_sm)=0 v(free_out)={vdd}

* RAMPED TRIP
Vramp_in ramp_in 0 {vdd}
Vramp_fz ramp_fz 0 0
Vramp_sm ramp_sm 0 pwl(0 0 1n 0 19n {vdd})
Xramp ramp_in ramp_fz ramp_sm ramp_out vdd 0 @FREEZE@

.control
set num_threads=1
tran 10p 20n
meas tran held_sm_v find v(held_sm) at=19n
meas tran free_out_v find v(free_out) at=19n
meas tran ramp_trip_v find v(ramp_sm) when v(ramp_out)=v(ramp_sm)
.endc
.end

reset fight of a passed stage against its closed keeper, and the forward inverter trip

* CORNER
@HEADER@

* vdd as a control vector for the end of the trip sweep
.csparam vdd={vdd}
.include "@FREEZE_FILE@"
.include "@LATCH_FILE@"
.include "@PULLDOWN_FILE@"

* SUPPLY
Vsupply vdd 0 {vdd}

* FIGHT
* Start has fallen while the stop is still high, so the TG is closed and the
* footer is off. s_out is held high as the keeper's old state, the worst case.
Vstart s_in 0 0
Vstop f_in 0 {vdd}
Vfreeze fz 0 0
Vhold s_out 0 {vdd}
Xfight s_in fz sm s_out vdd 0 @FREEZE@
Xkeeper s_out f_in fz sm weak fb vdd 0 @LATCH@
Xpulldown weak vdd 0 @PULLDOWN@

* TRIP
* Both freeze devices off, so the swept source alone sets sm of this copy.
Vtrip_in trip_in 0 {vdd}
Vtrip_fz trip_fz 0 0
Vtrip_sm trip_sm 0 0
Xtrip trip_in trip_fz trip_sm trip_out vdd 0 @FREEZE@

.control
set num_threads=1

* FIGHT OPERATING POINT
op
let sm_v = v(sm)
print sm_v

* TRIP SWEEP
dc Vtrip_sm 0 $&vdd 1m
meas dc trip_v find v(trip_sm) when v(trip_out)=v(trip_sm)

* MARGIN
let margin_v = op1.sm_v - trip_v
print margin_v
.endc
.end

free-running arrivals of both lines on a chain of eleven extracted three-stage tiles, one mismatch sample

* CORNER
@HEADER@

.include "@NETLIST@"

* SUPPLY AND EDGES
* Each point launches one line and holds the other source's edge past the
* end of the run. The points alter both sources.
Vsupply vdd 0 {vdd}
Vstart s0 0 pulse(0 {vdd} 100p 20p 20p 20n 40n)
Vstop f0 0 pulse(0 {vdd} 100p 20p 20p 20n 40n)

* LINE
Xtile0 s0 f0 s1 f1 s2 f2 s3 f3 hb0 hb1 hb2 vdd 0 @CELL@
Xtile1 s3 f3 s4 f4 s5 f5 s6 f6 hb3 hb4 hb5 vdd 0 @CELL@
Xtile2 s6 f6 s7 f7 s8 f8 s9 f9 hb6 hb7 hb8 vdd 0 @CELL@
Xtile3 s9 f9 s10 f10 s11 f11 s12 f12 hb9 hb10 hb11 vdd 0 @CELL@
Xtile4 s12 f12 s13 f13 s14 f14 s15 f15 hb12 hb13 hb14 vdd 0 @CELL@
Xtile5 s15 f15 s16 f16 s17 f17 s18 f18 hb15 hb16 hb17 vdd 0 @CELL@
Xtile6 s18 f18 s19 f19 s20 f20 s21 f21 hb18 hb19 hb20 vdd 0 @CELL@
Xtile7 s21 f21 s22 f22 s23 f23 s24 f24 hb21 hb22 hb23 vdd 0 @CELL@
Xtile8 s24 f24 s25 f25 s26 f26 s27 f27 hb24 hb25 hb26 vdd 0 @CELL@
Xtile9 s27 f27 s28 f28 s29 f29 s30 f30 hb27 hb28 hb29 vdd 0 @CELL@
Xtile10 s30 f30 s31 f31 s32 f32 s33 f33 hb30 hb31 hb32 vdd 0 @CELL@

.options noinit

.control
set num_threads=1

* POINT
@ALTERS@

* The run halts at the first time point past the crossing at the last node,
* which is all the measures need. 20 ns is only a cap, and a line that never
* gets there fails its last measure.
delete all
stop when v({$line}33) > @HALF@
tran @STEP@ 20n

@ARRIVALS@
* END POINT
.endc
.end

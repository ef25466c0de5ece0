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
* en stays low while the line fills, so the tiles see it tied to ground.
Xtile0 s0 f0 s1 f1 s2 f2 s3 f3 qb0 qb1 qb2 0 vdd 0 @CELL@
Xtile1 s3 f3 s4 f4 s5 f5 s6 f6 qb3 qb4 qb5 0 vdd 0 @CELL@
Xtile2 s6 f6 s7 f7 s8 f8 s9 f9 qb6 qb7 qb8 0 vdd 0 @CELL@
Xtile3 s9 f9 s10 f10 s11 f11 s12 f12 qb9 qb10 qb11 0 vdd 0 @CELL@
Xtile4 s12 f12 s13 f13 s14 f14 s15 f15 qb12 qb13 qb14 0 vdd 0 @CELL@
Xtile5 s15 f15 s16 f16 s17 f17 s18 f18 qb15 qb16 qb17 0 vdd 0 @CELL@
Xtile6 s18 f18 s19 f19 s20 f20 s21 f21 qb18 qb19 qb20 0 vdd 0 @CELL@
Xtile7 s21 f21 s22 f22 s23 f23 s24 f24 qb21 qb22 qb23 0 vdd 0 @CELL@
Xtile8 s24 f24 s25 f25 s26 f26 s27 f27 qb24 qb25 qb26 0 vdd 0 @CELL@
Xtile9 s27 f27 s28 f28 s29 f29 s30 f30 qb27 qb28 qb29 0 vdd 0 @CELL@
Xtile10 s30 f30 s31 f31 s32 f32 s33 f33 qb30 qb31 qb32 0 vdd 0 @CELL@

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

whole-cycle supply energy of each line on a chain of eleven extracted three-stage tiles

* CORNER
@HEADER@

.csparam supply_v={vdd}
.include "@NETLIST@"

* SUPPLY AND EDGES
* Both sources hold their edge past the end of the window, so the first run
* has no edge at all. Each point then launches one line by alter.
Vsupply vdd 0 {vdd}
Vstart s0 0 pulse(0 {vdd} 1u 20p 20p 20n 40n)
Vstop f0 0 pulse(0 {vdd} 1u 20p 20p 20n 40n)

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
save vsupply#branch s33 f33

* LEAKAGE
tran @STEP@ @WINDOW@
meas tran leak_charge integ vsupply#branch from=0 to=@WINDOW@
let leak_fc = -leak_charge * 1e15
echo "leak_fc = $&leak_fc"
set leak_fc = "$&leak_fc"
destroy all

* POINT
@ALTERS@
tran @STEP@ @WINDOW@

* The source's own edge is charged by the source, not by the supply, so the
* supply charge covers 33 stages of the line.
meas tran cycle_charge integ vsupply#branch from=0 to=@WINDOW@
meas tran arrival when v({$line}33)=@HALF@ rise=1
meas tran return when v({$line}33)=@HALF@ fall=1
let cycle_fc = -cycle_charge * 1e15
let stage_fj = (cycle_fc - $leak_fc) * supply_v / 33
let arrival_ns = arrival * 1e9
let return_ns = return * 1e9
echo "cycle_fc = $&cycle_fc"
echo "stage_fj = $&stage_fj"
echo "arrival_ns = $&arrival_ns"
echo "return_ns = $&return_ns"
destroy all
* END POINT
.endc
.end

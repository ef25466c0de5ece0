gate-source voltage of a thick-oxide NMOS and base-emitter voltage of the vertical PNP at fixed currents

* CORNER
@HEADER@

* GATE-SOURCE
* 200 nA in a 4/8 device is moderate inversion, about 50 mV above the
* threshold at tt, as in a reference drawing nA to uA.
Idrain 0 gate 200n
Xnfet gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8

* BASE-EMITTER
* The collector of the vertical PNP is the substrate, so the diode connection
* ties base and collector to ground and feeds the emitter.
Iemitter 0 emitter 500n
Xpnp 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
op
let vgs_v = v(gate)
let vth_v = @m.xnfet.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vbe_v = v(emitter)
print vgs_v vth_v vbe_v
.endc
.end

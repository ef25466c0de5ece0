Design review findings
======================

The findings R1 to R11 come from the design review of the architecture, held
before any design work, and the fixes are those now in the architecture note.
For each finding we give the failing case, the fix and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 9 30 25 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1. The encoder loads the start line unequally.
     - high
     - With bit 4 of the mux tree taken straight from ``s<16>``, the 13 fF of
       four selects and their wire make stage 15 about 86 ps against 80.6 ps
       at tt, a DNL of about 5.7 LSB. The ``line`` bench ran on ``tdc_line``,
       which has no encoder, and showed a clean line.
     - One identical minimum tap inverter per stage drives ``qb<i>``, the only
       encoder load on the line. The ``line``, ``jitter`` and ``kickback``
       benches run on ``tdc_core``.
     - Open. The tap gate of R19, which puts the same minimum pair on
       ``s<i+1>`` as the inverter did, is drawn as its own leaf, one per
       stage. The ``line`` bench on the extracted core at every corner and the
       test that keeps the extracted capacitance of every ``s<i>`` within 5 %
       of their mean need the 32-stage line.
   * - R2. The code check ignored the stage decision offset and never
       exercised the latch.
     - high
     - Bin centres placed from arrival times miss the decision offset of about
       12 ps (0.8 LSB) at tt, so code 31 never appears and ``missing_codes``
       is 1 on a good converter. At a true bin centre ``sm`` stops about
       170 mV past the trip, so the TG-open fault passes, and under a layout
       fault the unlabelled inner nets cannot be probed.
     - We find the first transition by bisection on ``code``, place the rest
       from the stage LSBs and add spot conversions at LSB/16 each side of
       fixed transitions. A binding row ``code_errors`` counts codes that are
       neither neighbour of the transition or have a bit off the rails, and
       the tiler labels ``s<i>``, ``f<i>`` and ``qb<i>`` in the top cell.
     - Open, for the ``codes`` bench at every corner and the second TG-open
       fault entry, which must fail ``spec:code_errors``.
   * - R3. Sizing from schematic single stages, with a 10 % check blind to the
       LSB.
     - high
     - The 15 ps LSB is the difference of two delays near 80 and 65 ps. One
       extra femtofarad on the slow output moves ``t_slow`` from 80.6 to
       87.6 ps (+8.7 %) and the LSB to 22 ps, so ``lsb_typ`` fails while the
       10 % check lists no miss.
     - We characterise and fit on the middle stage of an extracted three-stage
       tile of each candidate pair. The prediction check also holds the LSB
       within 1.5 ps at every corner.
     - ``bin/apart-time-sizer characterise`` measures the middle stage of
       every variant's extracted three-stage tile at the eleven corners, and
       ``fit`` and ``solve`` predict every pair from those tiles.
       The chosen pair gets a tile of its own in ``layout/pairs``, which the
       characterisation simulates like every other, and
       ``bin/apart-time-sizer predict`` compares it with the prediction in
       ``runs/prediction.md``. For the nearest pair every delay
       lands within 0.6 % and the LSB within +0.36 to +0.74 ps at every
       corner, no miss, and ``tests/test_prediction.py`` decides every miss
       again from the figures.
   * - R4. The jitter bench pooled falling and rising edges and sat on a
       freeze point.
     - high
     - Only the pull-down is starved, so falling edges carry no LSB. At full
       scale the rising difference at stage 32 is about 0 and the falling one
       about -480 ps, so four of each give about 16 LSB rms with no noise at
       all. A stop exactly at full scale freezes stage 31 in some noisy runs
       and voids the run.
     - Rising edges only, with the stop 2 LSB beyond full scale and a train of
       8 conversions in one transient. The rms is taken about their own mean.
     - Open, for the ``jitter`` bench and a test that the same bench with the
       noise sources at zero reports under 0.02 LSB.
   * - R5. The falling start edge cannot beat a closed latch.
     - medium
     - With minimum devices, the stop high and the TG closed, the freeze PMOS
       against the keeper NMOS holds ``sm`` at 0.42 V against a 0.83 V trip at
       tt, and at 0.18 V against 0.69 V at sf and -40 °C. No passed stage
       resets before the stop falls, and the frozen stage gets its footer back
       with its input still high, so the start runs on.
     - The feedback inverter is a weak keeper sized for the fight at every
       corner, weak by its pull-down path rather than by gate area on
       ``s<i+1>``. The ``reset`` bench runs a mid-scale conversion as well as a
       full-scale one.
     - The DC test of the fight at all eleven locked corners in
       ``checks/reset_fight.py``, for both keeper pull-downs (0.42/2.0 and
       0.42/1.5) against both forward units, with its margin table in
       ``doc/reset_fight.md``. The least margin is 0.327 V, for the shorter
       pull-down at sf and -40 °C. The run-on check of the ``reset`` bench is
       open for the core.
   * - R6. The energy budget counted half the fast-line capacitance.
     - high
     - The plan took 4 fF a node, but a fast stage with a 2-finger buffer
       carries about 14 fF. The fast line alone is then 1.46 pJ and the core
       about 2.9 pJ, or 3.3 to 3.5 pJ with crowbar current and a 3-finger fast
       buffer, against the 3 pJ row.
     - Minimum isolation inverter, TG, footer and tap, and the fewest fast
       fingers that reach the LSB. The solver takes predicted energy as a
       constraint, from the capacitances of an extracted stage tile.
     - Open. The budget note holds the extracted capacitances of the middle
       stage of a three-stage tile. The ``energy`` bench
       at every corner and its comparison with C V² of the counted nodes wait
       for the extracted core.
   * - R7. The CI budget did not close.
     - high
     - The plan's own estimates added up to 231 CPU-minutes, 116 minutes on
       two cores against 60. The TG-open fault reran ``codes`` at eleven
       corners for 62 CPU-minutes, conversions were priced at 10 s against the
       15 s measured, and ``density`` as one deck took 45 to 68 minutes
       serially, over signoff's 30-minute run limit.
     - At most 120 CPU-minutes for the whole signoff run, faults included,
       with conversions stopped once the code settles and small fixed spot
       sets in ``codes``. ``density`` is a ``command`` bench over a fixed
       number of workers, and corners, samples and rows stay.
     - Open. The budget note holds one extracted three-stage transient at ss
       and 125 °C with its CPU time, and prices the benches from it. The measured time of
       every bench and fault and the CI run's own time come with the full
       signoff run.
   * - R8. The equal-fingers fault may not fail ``spec:lsb``.
     - medium
     - A fast stage is about 49.5 + 33.3/n ps, so 2 and 3 fingers differ by
       only 5.6 ps. Setting fast equal to slow from (2, 3) gives 20.6 ps at tt
       and 16 to 28 ps over the corners, inside 6 to 30 ps, and ``lsb_typ``
       fails by only 0.6 ps, within model error.
     - Finger variants are spaced 1 and 3, and the solver predicts the fault's
       LSB at every corner. The fault names only rows that it leaves by more
       than the model error, and a fault still not caught is a listed miss.
     - The solver prints the fault's LSB at every corner and names the rows
       it leaves by more than 1.5 ps. For the nearest pair the fault puts
       ``fast_buffer_2_long`` on the stop line and gives 54.3 ps at tt, which
       leaves every LSB row. The fault entry itself is open.
   * - R9. The brown-out trip point had no reference.
     - medium, every row stretch
     - A divider into a Schmitt trigger trips where the thick-oxide threshold
       puts it. With the ratio set for 2.80 V at tt and 27 °C it trips at
       3.16 V at -40 °C and 2.19 V at 125 °C against a 2.70 to 2.90 V window,
       and at ss and -40 °C the alarm barely releases on a 3.3 V rail.
     - The tap is compared with a reference that does not follow the
       threshold, with currents set by ``res_xhigh_po``. Hysteresis comes from
       a switched divider tap, within 2 uA for the divider and 3 uA for the
       rest. The first review built the reference from a gate-source voltage
       and a weak-inversion difference, and the second review replaced it by
       a bandgap on the kit's vertical PNP (R12).
     - Open, for the BOR trip bench at its fifteen corners.
   * - R10. The tool could not load the resistor crossings.
     - medium
     - ``sky130.lib.spice`` has no section that pairs ss or ff transistors with
       low or high resistors. Loading one section per corner cannot make four
       of the BOR's fifteen corners.
     - The tool builds corner headers from the combined library's parameter
       files, with fet parameters from one corner and resistor and capacitor
       parameters from another.
     - The tool's corner headers repeat the corner's section of the combined
       library and swap in the resistor and capacitor parameter files that
       the corner names. The tcltest ``corners-3.1`` measures one
       ``res_xhigh_po_0p35`` resistor under ss at 27 °C with low and with
       nominal resistors and requires the low one to be lower. It gives
       62.5 against 73.5 kohm.
   * - R11. The mismatch budget was optimistic.
     - low
     - The kit gives about 55 mV of threshold sigma for a 0.42/0.15
       ``nfet_01v8``, so the stage-difference sigma is about 0.25 LSB rather
       than 0.15. The INL yield row still closes.
     - The number is corrected in the architecture note, section Budgets.
     - Open, for the mismatch run with the ``inl_mc`` row over 40 samples and
       ``make mc`` with more.

Second review
-------------

A second reading of the architecture note and the specification, without
simulation, gave three more cases. We ran the shortest simulation that shows
the first. The other two concern parts that are not built yet, so they are
kept as rows of our own sign-off configuration. All three held against the
plan as it then stood, the first with a smaller shift than the case assumed,
and the architecture note now carries their fixes.

.. list-table::
   :header-rows: 1
   :widths: 16 9 30 25 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12. The brown-out reference of R9 still follows the NMOS threshold.
     - medium, every row stretch
     - The weak-inversion difference cancels the temperature slope of the
       gate-source voltage but holds no threshold, so a process shift of the
       threshold reaches the reference of about 1.1 V whole, and the trip
       moves by 2.8 V times that shift over 1.1 V.
       ``python3 checks/reference_spread.py`` runs a diode-connected 4/8
       ``nfet_g5v0d10v5`` at 200 nA, 51 mV above its threshold, and a
       diode-connected ``pnp_05v5_W3p40L3p40`` at 500 nA, at 27 °C in the tt,
       ss and ff sections of the kit. Vgs is 0.849 V at tt and moves by
       +21.7 mV at ss and -21.6 mV at ff, which puts the trip at 2.745 and
       2.855 V. Vbe is 0.661 V and moves by +0.35 and -0.37 mV, under 1 mV of
       trip through a 1.2 V bandgap. The case assumed 60 mV, nearly three
       times what the kit gives this device, so the trip stays inside its
       window on this error alone. The process corner still takes more than
       half of the window that the divider, the comparator offset and the
       temperature residue share.
     - A bandgap on the kit's vertical PNP, with a start-up path and an alarm
       that stays asserted while the reference is down (the architecture
       note, section Brown-out monitor). The PNP's small move with the fet
       section comes from its current gain, which the kit scales with that
       section's n-well sheet resistance. Its saturation current follows the
       resistor corner instead. One run of the same deck on the kit's ll and
       hh sections, outside the script, moved Vbe by -4.4 and +3.8 mV, about
       10 mV of trip, so the spread run must take the resistor crossings as
       well as the fet corners.
     - Not built yet, and listed as ``unbuilt:bor:reference``. The spread run
       of the reference over the fifteen BOR corners and fixed-seed process
       samples comes first in the BOR step, and the BOR trip bench after it.
   * - R13. A core with two output bits exchanged passes every row.
     - high
     - Let the encoder exchange ``code[2]`` and ``code[3]``, in its layout as
       in its netlist, so that LVS stays clean. Bits 2 and 3 are equal in
       every spot code of the old set (0, 1, 2, 15, 16, 17, 30, 31 and 32), so
       each reads right. The code-density sweep kept only a histogram, in
       which the true codes 4 and 8 change places while every bin still
       fills. Missing codes, DNL and INL all pass, and the converter reads 8
       for an input of 4 LSB.
     - The spot set of the ``codes`` bench holds every power of two, so any
       two exchanged bits give a wrong code, and each spot code is compared
       with the code of its bin. The ``density`` bench writes the code of
       every input delay and fails when the code falls while the delay rises.
       The encoder also gets its own check on all 33 thermometer codes.
     - Not built yet. There is no encoder, core, ``codes`` or ``density``
       bench, so nothing was simulated. The rows ``case_swapped_bits`` on
       ``codes.spot_errors`` and ``case_falling_code`` on
       ``density.falling_codes`` (tt only) stand open in the pending list
       until those benches exist.
   * - R14. ``code_errors`` could pass with no conversion near transitions 16
       and 31.
     - medium
     - Only transition 1 was found by bisection. Transitions 16 and 31 were
       placed from it by adding stage LSBs, but stage 0 is driven by the
       bench's ideal edges and the later stages by the line's own, so their
       decision offsets can differ by some picoseconds. A transition that
       lies a few picoseconds later than placed has both of its spot
       conversions before it. Both read the lower code, and a latch or
       encoder fault at that transition is never exercised.
     - Transitions 1, 16 and 31 are each found by bisection on ``code``. The
       pair of conversions at LSB/64 on either side of each counts as an
       error unless it returns the transition's two neighbouring codes.
     - Not built yet, for want of the ``codes`` bench. The row
       ``case_unbisected_transition`` on ``codes.pair_errors`` stands open in
       the pending list beside the locked ``code_errors`` row and the second
       TG-open fault entry.

Review after the first cells
----------------------------

A third reading worked the plan against the first extracted stage tile with
small ngspice runs. Four findings and three measurements came of it, and the
architecture note carries their fixes. The leaf families of this release take
up R16, R18, M1 and M2.

.. list-table::
   :header-rows: 1
   :widths: 16 9 30 25 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15. The simulation price left out the reset between points.
     - high
     - Stepping each point with ``alterparam`` and ``reset`` costs about 5 s
       a point on the 33-stage line, more than the conversion after it, and
       some 890 points pay it. The plan then comes to about 166
       CPU-minutes.
     - The input delay is stepped by ``alter`` of the stop source and a new
       ``tran``. Only corners and mismatch samples pay a start.
     - The tool's ngspice driver loads the models once a run and steps each
       point by ``alter`` and a new ``tran``. In the tcltest
       ``characterise-3.1`` a stop edge stepped from 3.1 to 3.4 ns gives the
       same fast-stage delay as a fresh run at 3.4 ns to the printed digit.
       The measured CPU time of every bench is open until the benches exist.
   * - R16. Whole finger widths cannot reach 15 ps within 2 ps.
     - medium
     - Two fingers of a wider starved path change the LSB in steps of 7 to
       9 ps, against a 2 ps target.
     - The footer alone is stepped around two fingers, so ``s`` and ``sm``
       keep their load.
     - The freeze buffer's footer comes in widths of 0.42, 0.50, 0.60, 0.68
       and 0.76 um on two stacks. ``python3 checks/stage_grid.py`` puts the
       slow stage at 140.3, 136.9, 133.4, 131.1 and 129.5 ps at tt, steps of
       3.4, 3.5, 2.3 and 1.6 ps. The last steps shrink as the stage nears the
       forward inverter's own delay, and no wider footer fits the row. With
       ``fast_buffer_1`` the 0.60 um footer gives 15.3 ps at tt, and
       ``runs/solve.md`` lists the footer steps of every pair. That pair
       misses only the sigma bound.
   * - R17. The LSB/16 pair of conversions does not need the latch.
     - high
     - With the TG removed, ``sm`` still freezes 20 to 30 mV from the trip
       at LSB/16, and the forward inverter and tap resolve it alone. Only
       ``s<i+1>`` shows the fault.
     - The pair sits at LSB/64, and the readout also takes the labelled
       ``s<i+1>`` of the deciding stage, which must be within 10 % of a
       rail.
     - Open, for the ``codes`` bench and the second TG-open fault entry.
   * - R18. Extraction doubles the mismatch walk, so ``inl_mc`` fails.
     - high
     - At the extracted stage delays a five-stage probe gave a stage-LSB
       sigma of 0.46 LSB, and the 40-sample row passes only rarely.
     - The stage-LSB sigma is a constraint of the solver, and the devices
       that carry the measured edge get longer channels.
     - The longer-channel units are drawn: the forward PMOS at 1.26/0.225
       in every freeze-buffer variant, and the fast buffer's first NMOS and
       second PMOS at 0.63/0.225 and 1.26/0.225. The mismatch runs of the
       characterisation step (24 seeds at tt) show the long fast-buffer unit
       halving the fast stage's sigma, from 6.56 to 2.89 ps at one finger.
       The long forward PMOS does not help the slow stage, whose sigma rises
       from 8.88 to 9.87 ps at one finger and from 5.20 to 5.71 ps at two,
       while the stage slows by about 17 %. A longer stack input NMOS does
       (M4). The solver holds every pair to 0.3 LSB. The ``inl_mc`` row is
       open.
   * - M1. Whole finger counts are too coarse for the LSB window.
     - measured
     - The extracted three-stage tile gives 62 ps of LSB with one finger of
       the starved path, 17 ps with the path doubled and 3 ps with it
       tripled.
     - Intermediate footer widths around two fingers, as in R16.
     - The footer steps of R16. On the drawn leaves ``freeze_buffer_3`` is
       only 3.2 ps faster than ``freeze_buffer_2`` at tt (137.1 against
       140.3 ps), so the third finger is no finer a step than the footer.
   * - M2. Wiring is about half of every line node.
     - measured
     - On the first stage tile the wiring of ``s``, ``f``, ``fz`` and ``sm``
       was 3.8, 3.3, 2.6 and 2.7 fF of totals near 7.7, 7.1, 4.3 and
       5.7 fF.
     - The stage row is redrawn for short line wires. The solver holds
       energy and mismatch together.
     - The long keeper device is now a leaf of its own at the left end of
       the stage, and the stop line's strap sits on the fast buffer's last
       output drain. ``python3 checks/stage_budget.py`` now gives 3.50 fF on
       ``s2``, 2.59 on ``sm1``, 3.32 on ``f2`` and 2.20 on ``fz1``. The stage
       cell note compares them with the first cells and with the two other
       floorplans we drew. The ``energy`` bench is open.
   * - M3. Hosts differ in speed.
     - measured
     - The same 33-stage deck took 2.2 s of transient CPU on one host and
       17.7 to 21 s on another.
     - Budgets are priced for the slowest host seen, each host's speed is
       named by a fixed reference run, and each bench picks its print step
       by comparison with 5 ps.
     - The budget note names each host by the median transient CPU time of
       its ss and 125 °C deck, lists the hosts seen in ``runs/hosts.csv``
       (2.24 s on the first cells' tile, 20.68 s on the redrawn one) and
       prices the benches for the slowest, now at 428 CPU-minutes against
       the 120. The host of the characterisation step took 5.71 s there,
       and the tool's own reference run of the same deck took 4.74 s on it,
       so one host's figure moves by about 20 % from run to run. The
       characterisation step chose 5 ps by the comparison with 20 ps. The
       benches' own print steps are open.

Characterisation
----------------

The tool's first step measured every variant's tile. Two measurements change
the plan of the fit and the solver.

.. list-table::
   :header-rows: 1
   :widths: 16 9 30 25 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M4. No pair of the present grid meets the sigma row near 15 ps.
     - measured
     - At 0.3 LSB a 15 ps LSB allows 4.5 ps of stage-LSB sigma, and the
       start line alone gives 4.34 to 9.87 ps over its variants (24 seeds at
       tt). With the line sigmas in quadrature no pair with an LSB of 10 to
       20 ps at tt stays at or below 0.3 LSB. The nearest is
       ``freeze_buffer_2_long_footer_0p60`` with ``fast_buffer_1_long``,
       19.1 ps and 0.32 LSB. Pairs near 30 ps reach 0.15 LSB.
     - The long fast-buffer unit lowers the stop line's sigma to 1.2 to
       2.9 ps, but its variants sit at 98, 101 and 136 ps. A stop-line
       variant between 101 and 136 ps with that unit, or a start line whose
       sigma falls below 4 ps, would open pairs near 15 ps.
     - Four rounds of start-line variants (the sizing note lists them). A
       longer stack input NMOS of 0.50/0.18 or 0.63/0.20 brings the start
       line to 3.1 and 2.6 ps and lets it follow the long fast buffer over the
       corners. With ``fast_buffer_1_long`` these pairs give 16.6 and 17.9 ps
       at tt, stay inside 6 to 30 ps and reach 0.26 and 0.22 LSB, but the
       energy row then blocks them (M7). ``solve`` lists the rows that block
       each of the 154 pairs.
   * - M5. One t0 a line does not hold the delay model within 3 %.
     - measured
     - A least-squares fit of t = t0 + k C V / (2 I) to every variant of a
       line at one corner, with C the node's capacitance plus the extra
       load, V the swing and I the drive current of the tables, leaves worst
       residuals of 3.9 to 10.6 % at tt_27C, ss_125C and ff_n40C, and 3.1 to
       6.1 % with one fit for each unit. The forward inverter and the fast
       buffer's first inverter give each variant a t0 of its own. We ran this
       fit in numpy on the tables of ``runs/stage``, outside the tool.
     - Each variant alone is linear in the extra load to within 0.12 % of its
       delay at every corner. The current that its slope implies is 0.40 to
       0.85 of the table's current on the start line's rising edge, 0.72 to
       0.97 on its falling edge, and 1.10 to 1.21 and 0.95 to 1.13 on the stop
       line's two edges. The fit can take t0 and I for each variant from its
       own load steps, with C from the extracted node.
     - ``bin/apart-time-sizer fit`` takes t0 and I for each tile, line and
       edge at each corner. The worst residual over all 33 tiles is 0.13 %.
       numpy's least squares gives the same coefficients. The fitted current
       of ``fast_buffer_1`` at tt lies 11.8 % above its DC figure on the
       rising edge and 1.1 % on the falling edge, inside 20 %. The fitted C
       of ``sm1`` from the footer steps comes out 35 % above the extracted
       node, a listed miss, since the steps move t0 as well as I.

Sizing
------

The fit, the solver and the two checks of the chosen pair gave two more
measurements.

.. list-table::
   :header-rows: 1
   :widths: 16 9 30 25 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M6. The stop line depends a little on its partner.
     - measured
     - Each line is predicted from the tile where the other line has its
       default leaf. In the pair tile of ``freeze_buffer_2_long_footer_0p60``
       with ``fast_buffer_1_long`` the stop line runs 0.30 to 0.54 % faster
       than in its own tile, and the start line 0.03 % faster, so the LSB
       comes out 0.36 to 0.74 ps above the prediction. In the two long-input
       pair tiles, whose three wide footers load ``fz`` more, the stop line
       runs 0.51 to 0.88 % faster and the LSB gains 0.69 to 1.26 ps.
     - The LSB is held within 1.5 ps by the re-simulation of the pair's own
       tile, so a pair needs a tile of its own before it is chosen.
     - ``runs/prediction.md`` and ``tests/test_prediction.py``. The
       prediction does not yet correct for the partner.
   * - M7. The energy row leaves no room for the matching the sigma asks.
     - measured
     - C V² of the middle stage's nodes predicts 2.98 pJ a conversion for the
       nearest pair, and a whole cycle of a chain of its tiles gives
       3.09 pJ, since the start line comes out 6.5 % under the sum and the
       stop line 9.7 % over it. The long-input pairs, which meet the
       solver's other rows, predict 3.28 and 3.36 pJ, and two stacks of
       minimum devices already come to 2.87 pJ, all before the encoder.
     - The next round narrows what loads ``fz``, ``sm`` and ``s``, which
       needs a freeze-buffer script that draws an input wider than its
       footer, and the encoder's share has to be known.
     - ``runs/energy.md``, ``runs/solve.md`` and the row
       ``unbuilt:tdc:stage_pair`` of ``signoff/pending``.

Review of the encoder
---------------------

A fourth reading worked the encoder, the energy row and the code's timing
against the architecture with logic-level counts and small runs. It gave
six findings and one measurement, and the architecture note carries their
fixes. The encoder step takes up R19 and R22 and measures the encoder's
share of the energy row (M9).

.. list-table::
   :header-rows: 1
   :widths: 16 9 30 25 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R19. An encoder that follows the thermometer spends the energy row.
     - high
     - A static mux tree on ``qb`` counts through every code while the line
       fills and toggles again while the start line resets from its first
       stage. A logic-level count of the tree gives 66 rising node edges for
       code 16 and 68 on average over the codes, against 13 and 16 when it
       evaluates once, so at 3 to 5 fF a node it costs 0.66 to 1.1 pJ a
       conversion.
     - The tap stage is ``qb<i> = NAND(s<i+1>, en)``, with ``en`` rising
       after ``done`` and falling with ``start``, so the encoder evaluates
       once a conversion. The encoder with ``en`` gets at most 0.30 pJ at
       every corner.
     - Built. Every stage tile has the tap gate, and ``en`` is made in the
       encoder. ``bin/apart-time-sizer encoder`` on the extracted encoder
       behind 32 extracted tap gates counts at most one rising and one
       falling edge of every code bit at every code and corner, and measures
       0.87 to 0.98 pJ a conversion, over the share (M9). The ``energy`` row
       of the core waits for the tiled core.
   * - R20. The energy row holds at every corner, and C V² misses part of
       it.
     - high
     - The nearest pair's chain takes 3.09 pJ at tt and 3.00 to 3.31 pJ over
       the eleven corners, the most at ff and 125 °C, before the encoder.
       C V² of its nodes gives 2.95 pJ, so short-circuit current, the reset
       fight and leakage add 5 % at tt and 12 % at ff and 125 °C.
     - The lines are held to 2.65 pJ at their worst corner. The solver
       scales each corner's C V² by the measured ratio of a chain at that
       corner, and the chosen pair's chain is measured at every corner.
     - Covered in the sizing step, unmet. The solver holds the lines to
       2.55 pJ at each pair's worst-energy corner with the ratio of whole
       conversions at that corner, 1.07 to 1.15 on the nearest pairs' bare
       chain (ff and 125 °C the most). Their lines take 3.08 to 3.73 pJ,
       and no drawn pair fits (M11).
   * - R21. The start line's reset can lose the race to the stop line's.
     - high
     - Stage k gets its footer back when ``f<k>`` falls. At code 31 the
       start reset must cross 31 stages first, with about 31 LSB of head
       start, so a falling start stage that averages 2.5 ps over a falling
       stop stage plus the LSB lets the frozen stage run on for codes 23 to
       31.
     - The falling start stage, measured with the stop high, must be no
       slower than the falling stop stage plus the LSB at every corner, as a
       constraint of the solver. The ``reset`` bench adds a code-31
       conversion.
     - Covered in the sizing step. The characterisation measures the
       reset with the stop held high, and the solver holds the margin at
       every corner. The ``reset`` bench's code-31 case comes with the
       benches of the core.
   * - R22. The code is cleared when ``start`` falls.
     - high
     - ``en`` falls with ``start``, which falls up to 34 LSB before
       ``stop``. A code read just before ``stop`` falls reads 0 or bits on
       their way to 0.
     - ``code`` is valid from ``done`` plus the ``en`` and encoder delays
       until ``start`` falls. W min per corner includes the largest input
       delay, and the datasheet and the Verilog model give the over-range
       limit. The ``codes`` bench reads inside that window.
     - Measured for the encoder alone. The encoder run gives the ``en``
       and encoder delays at every corner, and the code is valid 1.02 to
       1.73 ns after ``done`` (the encoder note). ``en`` falls 71 to 141 ps
       after the start line's first reset edge, which costs toggles and no
       code. W min, the datasheet and the ``codes`` bench are open.
   * - R23. A coarse print step moves the far transitions.
     - high
     - At 50 ps the LSB moved by 0.7 ps against 5 ps, so transition 31 moves
       by about 20 ps.
     - Each bench is held to what it gates by a comparison with a 5 ps run.
     - The encoder run compares 20 ps with 5 ps at tt and ff_n40C on all 33
       codes: the same codes and edges, energy within 0.7 %. The other
       benches are open.
   * - R24. Eight bisection steps cannot place three LSB/64 pairs.
     - medium
     - A pair at LSB/64 straddles its transition only if the bracket is no
       wider than LSB/32, which takes 13 to 15 halvings. With 8 a good core
       fails ``code_errors`` a quarter to half of the time.
     - Each bisection starts from the ``line`` arrivals and goes to LSB/32
       before its pair is placed, about 35 conversions a corner.
     - Open, for the ``codes`` bench.
   * - M8. The CI budget on the slowest host.
     - measured
     - Priced from a 33-stage conversion at 5 ps, the benches and faults come
       to about 290 CPU-minutes on the slowest host seen, against the 90 left
       after the build and tests.
     - Benches are cut in their own methods, never in corners, seeds or rows.
       A total over the budget is a listed miss naming the benches that break
       it.
     - The encoder run takes 173 to 204 CPU-seconds a corner on this host
       (reference run 10.56 s), about 34 CPU-minutes for the eleven corners,
       and stays out of ``make test``, which reads its committed results.
       The budget note does not price it yet.
   * - M9. The tap gates and ``en`` alone take more than the encoder's share.
     - measured
     - At tt and code 21 the 21 ``qb`` nets that fall carry 154 fF and
       ``en`` 63 fF of the 410 fF that toggles. Each ``qb`` carries about
       7 fF and ``en`` takes 28 fF of tap-gate inputs and 33 fF of the tap
       gates' own straps. Over uniform codes ``en`` and the ``qb`` nets alone
       come to about 0.6 pJ, twice the 0.30 pJ share, and the extracted
       encoder takes 0.87 to 0.98 pJ, the most at ff_125C.
     - No floorplan of the tree closes the gap. The share needs a smaller
       ``en`` load and fewer or lighter ``qb`` nets, or the lines must leave
       more of the row. With the lines at 3.02 pJ the core now needs about
       1 pJ more than the row allows.
     - ``runs/encoder.md``, the expected failure in
       ``tests/test_encoder.py`` and the row ``tdc:spec:energy`` of
       ``signoff/pending``.

   * - R25. The start line's reset loses the race on every drawn pair.
     - high
     - The nearest pair's start stage falls in 241 ps at tt against 134 ps
       for the stop stage plus the 18 ps LSB, so from code 2 or 3 up the
       start edge runs on to stage 32 once the stop falls, and ``h<k>``
       falls when the freed edge passes.
     - The stop line's reset-edge devices are slowed until the race holds at
       every corner, with the start stage's fall measured with the stop high.
     - Drawn and measured. On the two-stack buffer a 1.26 um freeze PMOS
       resets the start stage in 206 ps at tt and 264 ps at its slowest
       corner, against 432 and 700 ps with the 0.42 um one, and the fast
       buffer's reset-edge devices at the minimum width slow the stop
       stage's fall to 201 to 263 ps at tt. Several pairs win the race at every corner, and whole
       conversions of two of them ran on nowhere. The ``reset`` bench's
       code-31 case comes with the benches of the core.
   * - R26. The encoder estimate left out the wires across rows and the end
       stages.
     - high
     - Gate capacitance alone gave 0.09 and 0.05 pJ. A wire across a row adds
       about 1 fF, and an end stage that only opens gates 64.5 fJ.
     - The candidates are compared with their wires before one is drawn, and
       the share is measured with the loads the gates add to the line.
     - The study of ``runs/boundary.md`` priced each wire and chose the NAND
       form at g = 1, which needs no end stage of its own. The encoder run
       measures the share at every corner from the pair tile and its twin
       without gates, 0.85 to 0.88 pJ, and a chain of each at tt agrees
       within 13 %. The drawn runs cost four to six times the study's wire
       figure (M10).
   * - R27. The first and last stages miss the boundary-gate load.
     - high
     - ``h<k>`` exists for k = 1 to 32 only, so ``s<1>`` and the first ``fz``
       nodes carry no gate input and freeze about 5 ps early.
     - Every ``s<i+1>``, ``fb<i>`` and ``f<i>`` of the 32 stages carries one
       gate input with the same wire.
     - Drawn. Every stage tile holds the same gate, so row 0's gate takes
       ``fb0`` and ``f1`` although the encoder leaves its ``hb0`` open, and
       the encoder's end gate takes ``s32`` and ``f33``. The equal-loads
       check and the ``line`` bench's DNL at code 1 come with the core.
   * - R28. ``done`` rose before the top codes were valid.
     - medium
     - With ``done = f<32>`` and the top gates opened by ``fz<32+g>``, codes
       31 and 32 became valid 0.35 ns after ``done`` at ss_125C.
     - ``done`` is the node that opens the last boundary gate.
     - ``done`` is ``f33``, the input of the end gate that makes code 32. The
       encoder run gives the valid time after it at every corner, 413 to
       787 ps. The ``codes`` bench at code 32 and W min come with the core.
   * - R29. Two energy points at 1/4 and 3/4 of the range under-read the
       one-hot encoder.
     - medium
     - Codes 8 and 24 set 1.5 bits on average against 2.45 over all codes.
     - The ``energy`` bench converts at the centres of codes 10 and 22.
     - Open, for the ``energy`` bench of the core. The encoder run averages
       its energy over all 33 codes.
   * - M10. The boundary gate's metal 3 runs reverse the pair's LSB.
     - measured
     - The gate at the row's right end takes ``f<i+1>`` over a run across
       the isolation inverter, the latch and the freeze buffer. ``f2`` grows
       from 8.15 to 11.40 fF, the stop stage slows from 135 to 168 ps at tt
       and the pair's LSB is negative at seven corners.
     - The gate stands next to the fast buffer, or the pair is sized again
       with these loads.
     - Drawn. The mirrored row puts the gate next to the fast buffer, and
       the pairs were sized again with the gate's loads in every tile.
   * - M11. The lines' energy row is out of reach of the drawn leaves.
     - measured
     - With the long stack input that the sigma bound needs, the wide freeze
       PMOS and the slowed reset edge that the race needs, the lines take
       3.3 to 3.7 pJ at ff and 125 °C in whole conversions against 2.55 pJ.
       Wiring is over a third of the lines' C V², and most of it sits inside
       the fast buffer, the isolation inverter and the freeze buffer.
     - Those three leaves are redrawn for shorter internal wiring, or the
       split of the energy row is looked at again.
     - Open. Three sizing rounds and their figures are in the sizing note,
       and ``unbuilt:tdc:stage_pair`` stays in ``signoff/pending``.
   * - M12. A line of the long-input pair has wide first codes.
     - measured
     - A stop close behind the start starves the start stage's footer, so
       the first codes come out wide and fail dnl and inl_typ.
     - Stage delays include this slowing.
     - Open.

Open rows
---------

R5 is covered by the reset-fight DC test, and its run-on check still waits
for the ``reset`` bench. R10 is covered by the tool's corner headers and
their test. R18, M1 and M2 are drawn for and measured, and wait for a pair
inside every limit and for the ``energy`` bench of the core. All other rows
are open.

- The first cells drew the tap leaf of R1 and started R6 and R7 with the
  first extracted capacitances and CPU time.
- The characterisation step covered the driver half of R15, and the sizing
  step covers R3, R16 and M5 with the fit, the solver and the prediction
  check. M4 moved from the sigma row to the energy row (M7), and no pair
  lies inside every limit yet.
- R2, R4, R8, R9, R11 and R17 wait for the ``codes`` bench, the ``jitter``
  bench, the equal-fingers fault, the BOR trip bench and the mismatch run.
- R12 waits for the bandgap reference and its spread run, R13 for the
  ``codes`` and ``density`` benches on the core, and R14 for the ``codes``
  bench. The encoder's own check of R13 runs on all 33 codes.
- The one-hot encoder covers R26 to R28 as far as the encoder alone can,
  measures M10, and leaves R29 to the ``energy`` bench of the core.
- The lean-stage rounds cover R21 and R25 in the solver and the
  characterisation, draw M10, and measure R20 and M11, which stay unmet.
- The encoder step covers R19 and measures M9, and R22 and R23 for the
  encoder alone. R20, R21 and R24 wait for the lean stage pair, the
  solver's reset constraint and the ``codes`` bench.

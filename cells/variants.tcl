# variant NAME FAMILY PARAMETERS
# Widths and lengths are W L pairs in um.

# UNITS
# The longer-channel units are 1.5 times the minimum in W and L. Only the
# devices that carry the measured rising edge get them.
set unit(forward,minimum) {0.84 0.15}
set unit(forward,long) {1.26 0.225}
set unit(input,minimum) {0.42 0.15}
set unit(pullup,minimum) {0.42 0.15}
set unit(fast_first_n,minimum) {0.42 0.15}
set unit(fast_first_n,long) {0.63 0.225}
set unit(fast_second_p,minimum) {0.84 0.15}
set unit(fast_second_p,long) {1.26 0.225}
set unit(fast_first_p,minimum) {0.84 0.15}
set unit(fast_first_p,long) {0.84 0.15}
set unit(fast_second_n,minimum) {0.42 0.15}
set unit(fast_second_n,long) {0.42 0.15}

# The matched unit puts all four devices of the fast buffer at the long unit,
# so that the thresholds of both inverters come from long devices as well.
set unit(fast_first_p,matched) {1.26 0.225}
set unit(fast_first_n,matched) {0.63 0.225}
set unit(fast_second_p,matched) {1.26 0.225}
set unit(fast_second_n,matched) {0.63 0.225}

# FREEZE BUFFER
variant freeze_buffer_1 freeze_buffer fingers 1 footer {0.42 0.15} forward minimum
variant freeze_buffer_2 freeze_buffer fingers 2 footer {0.42 0.15} forward minimum
variant freeze_buffer_3 freeze_buffer fingers 3 footer {0.42 0.15} forward minimum
variant freeze_buffer_1_long freeze_buffer fingers 1 footer {0.42 0.15} forward long
variant freeze_buffer_2_long freeze_buffer fingers 2 footer {0.42 0.15} forward long
variant freeze_buffer_3_long freeze_buffer fingers 3 footer {0.42 0.15} forward long

# FOOTER STEPS AROUND TWO FINGERS
# Only the footer widens, so s and sm keep their load. A footer wider than
# 0.76 um would bring the n diffusion within 0.34 um of the well.
variant freeze_buffer_2_footer_0p50 freeze_buffer fingers 2 footer {0.50 0.15} forward minimum
variant freeze_buffer_2_footer_0p60 freeze_buffer fingers 2 footer {0.60 0.15} forward minimum
variant freeze_buffer_2_footer_0p68 freeze_buffer fingers 2 footer {0.68 0.15} forward minimum
variant freeze_buffer_2_footer_0p76 freeze_buffer fingers 2 footer {0.76 0.15} forward minimum
variant freeze_buffer_2_long_footer_0p50 freeze_buffer fingers 2 footer {0.50 0.15} forward long
variant freeze_buffer_2_long_footer_0p60 freeze_buffer fingers 2 footer {0.60 0.15} forward long
variant freeze_buffer_2_long_footer_0p68 freeze_buffer fingers 2 footer {0.68 0.15} forward long
variant freeze_buffer_2_long_footer_0p76 freeze_buffer fingers 2 footer {0.76 0.15} forward long

# LONG FOOTERS
# The footer is lengthened at the widest step, so that a device of more gate
# area sets the stack's current. Its gate is on fz, so s and sm keep their
# load here too.
variant freeze_buffer_3_long_footer_0p76 freeze_buffer fingers 3 footer {0.76 0.15} forward long
variant freeze_buffer_3_long_footer_0p76_by_0p225 freeze_buffer fingers 3 footer {0.76 0.225} forward long
variant freeze_buffer_3_long_footer_0p76_by_0p30 freeze_buffer fingers 3 footer {0.76 0.30} forward long
variant freeze_buffer_2_long_footer_0p76_by_0p30 freeze_buffer fingers 2 footer {0.76 0.30} forward long

# LONG INPUT DEVICES
# The footer's length left the start line's sigma where it was, so the input
# device, whose gate is on s_in, gets the gate area instead.
variant freeze_buffer_3_long_footer_0p76_input_0p63_by_0p225 freeze_buffer fingers 3 footer {0.76 0.15} forward long input {0.63 0.225}
variant freeze_buffer_4_long_footer_0p76_input_0p63_by_0p225 freeze_buffer fingers 4 footer {0.76 0.15} forward long input {0.63 0.225}
variant freeze_buffer_3_long_footer_0p76_input_0p50_by_0p18 freeze_buffer fingers 3 footer {0.76 0.15} forward long input {0.50 0.18}
variant freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20 freeze_buffer fingers 3 footer {0.76 0.15} forward long input {0.63 0.20}

# WIDE FREEZE PMOS
# The freeze PMOS pulls sm up when the start line falls, so widening it
# speeds the start line's falling edge. pullup is its total W and L. A single device
# stops where the input row's poly runs below the p strip, at 1.105 um over a
# 0.60 um footer, so the 1.26 um device is drawn as two fingers on the input
# gates either side of a shared sm drain.
variant freeze_buffer_2_long_footer_0p60_pullup_0p84 freeze_buffer fingers 2 footer {0.60 0.15} forward long pullup {0.84 0.15}
variant freeze_buffer_2_long_footer_0p60_pullup_1p26 freeze_buffer fingers 2 footer {0.60 0.15} forward long pullup {1.26 0.15} pullup_fingers 2
variant freeze_buffer_2_long_footer_0p50_pullup_1p26 freeze_buffer fingers 2 footer {0.50 0.15} forward long pullup {1.26 0.15} pullup_fingers 2
variant freeze_buffer_2_long_footer_0p76_pullup_1p26 freeze_buffer fingers 2 footer {0.76 0.15} forward long pullup {1.26 0.15} pullup_fingers 2
variant freeze_buffer_3_long_footer_0p76_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footer {0.76 0.15} forward long input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2

# NARROWER FOOTERS UNDER THE LONG INPUTS
# The three-stack long-input buffer with the wide freeze PMOS ran fast, and
# its three 0.76 um footers load fz, which switches in every stage. The
# footer narrows in steps, below the input's width at 0.42 and 0.50 um.
variant freeze_buffer_3_long_footer_0p68_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footer {0.68 0.15} forward long input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2
variant freeze_buffer_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footer {0.60 0.15} forward long input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2
variant freeze_buffer_3_long_footer_0p50_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footer {0.50 0.15} forward long input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2
variant freeze_buffer_3_long_footer_0p42_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footer {0.42 0.15} forward long input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2

# SHARED FOOTER
# footers 1 joins the stack nodes of all inputs under one footer, which
# keeps one 0.76 um gate on fz in place of three.
variant freeze_buffer_3_long_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footers 1 footer {0.76 0.15} forward long input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2

# The stack input sets the start line's mismatch and the forward PMOS does
# not, so these two keep the long inputs and put the forward inverter back at
# the minimum unit, which takes gate off sm.
variant freeze_buffer_3_footer_0p42_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footer {0.42 0.15} forward minimum input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2
variant freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 freeze_buffer fingers 3 footers 1 footer {0.76 0.15} forward minimum input {0.63 0.20} pullup {1.26 0.15} pullup_fingers 2

# FAST BUFFER
variant fast_buffer_1 fast_buffer fingers 1 unit minimum
variant fast_buffer_2 fast_buffer fingers 2 unit minimum
variant fast_buffer_3 fast_buffer fingers 3 unit minimum
variant fast_buffer_1_long fast_buffer fingers 1 unit long
variant fast_buffer_2_long fast_buffer fingers 2 unit long
variant fast_buffer_3_long fast_buffer fingers 3 unit long
variant fast_buffer_1_matched fast_buffer fingers 1 unit matched

# RESET-EDGE DEVICES
# The first PMOS and the second NMOS carry only the stop line's falling edge.
# first_p and second_n override the unit's sizes for them, so the reset edge
# can be slowed to lose the race to the start line's without touching the
# measured rising edge.
variant fast_buffer_1_long_reset_0p42 fast_buffer fingers 1 unit long first_p {0.42 0.15} second_n {0.42 0.15}
variant fast_buffer_1_long_reset_0p42_by_0p25 fast_buffer fingers 1 unit long first_p {0.42 0.15} second_n {0.42 0.25}
variant fast_buffer_1_long_reset_0p42_by_0p30 fast_buffer fingers 1 unit long first_p {0.42 0.15} second_n {0.42 0.30}
variant fast_buffer_1_long_reset_0p42_by_0p35 fast_buffer fingers 1 unit long first_p {0.42 0.15} second_n {0.42 0.35}

# ISOLATION INVERTER
variant isolation_inverter_1 isolation_inverter fingers 1
variant isolation_inverter_2 isolation_inverter fingers 2

# LATCH AND ITS KEEPER PULL-DOWN
# The keeper is weak by a long always-on NMOS, drawn as a leaf of its own at
# the far end of the stage so that no line net has to cross it.
variant regeneration_latch regeneration_latch
variant keeper_pulldown_1 keeper_pulldown weak {0.42 2.0}
variant keeper_pulldown_2 keeper_pulldown weak {0.42 1.5}

# ENCODER
# Minimum static gates throughout, since every node of the evaluated path is
# paid for in the conversions that move it. A stage's boundary line comes
# from a NAND3, each first-level group is a NAND4 of four lines and each
# code bit a NOR4 of four groups and an inverter. The end gate makes the line
# of code 32.
variant nand3 nand_gate inputs 3
variant nand4 nand_gate inputs 4
variant nor4 nor_gate inputs 4
variant code_inverter code_inverter
variant end_gate end_gate

# the dict's closing brace is missing
set sizes {
    slow freeze_buffer_2_footer_0p60
    fast fast_buffer_1
    within no
    energy_pj 2.61
    sigma_ps 8.05
    sigma_lsb 0.51
    corners {tt_27C {slow_ps 133.54 fast_ps 118.27 lsb_ps 15.27}}

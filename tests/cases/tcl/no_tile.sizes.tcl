# fast_buffer_9 is in no tile of layout/pairs
set sizes {
    slow freeze_buffer_1
    fast fast_buffer_9
    within no
    energy_pj 2.5
    sigma_ps 8.0
    sigma_lsb 0.5
    corners {tt_27C {slow_ps 178.37 fast_ps 118.27 lsb_ps 60.10}}
}

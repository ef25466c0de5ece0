source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::corners {
    namespace import ::tcltest::*
    variable root $apart_test::root
    variable pdk [file dirname [apart::corners::models]]

    # READ
    test corners-1.1 {the converter's limits give its eleven corners in order} -body {
        set corners [apart::corners::read [file join $root signoff tdc.limits.toml]]
        list [llength $corners] [lindex $corners 0] [dict get [lindex $corners end] name]
    } -result {11 {name tt_27C process tt vdd 1.8 temp 27 res nom cap nom} fs_125C}

    test corners-1.2 {the brown-out limits keep each corner's resistor and capacitor corner} -body {
        set corners [apart::corners::read [file join $root signoff bor.limits.toml]]
        lmap name {ss_n40C ss_n40C_rlow ff_125C_rhigh} {
            set corner [apart::corners::named $corners $name]
            list [dict get $corner process] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
        }
    } -result {{ss -40 nom nom} {ss -40 low low} {ff 125 high high}}

    test corners-1.3 {a missing corner fails and names the corners there are} -body {
        set corners [apart::corners::read [file join $root signoff tdc.limits.toml]]
        apart::corners::named $corners ss_27C
    } -returnCodes error -match glob \
        -result {corner ss_27C is not in the locked limits (they hold tt_27C, tt_n40C, *, fs_125C)}

    test corners-1.4 {a kit other than sky130 fails} -body {
        apart::corners::read [apart_test::case nokit.limits.toml]
    } -returnCodes error -match glob \
        -result {limits file */nokit.limits.toml names kit 'nokit', and this tool has models for sky130 only}

    test corners-1.5 {a corner listed twice fails} -body {
        apart::corners::read [apart_test::case twice.limits.toml]
    } -returnCodes error -match glob -result {corner tt_27C is listed twice in */twice.limits.toml}

    test corners-1.6 {a corner without a process fails, even one no run uses} -body {
        apart::corners::read [apart_test::case no_process.limits.toml]
    } -returnCodes error -match glob -result {corner ss_125C in */no_process.limits.toml has no 'process'}

    test corners-1.7 {a vdd that is not a number fails} -body {
        apart::corners::read [apart_test::case vdd_word.limits.toml]
    } -returnCodes error -match glob -result {limits file */vdd_word.limits.toml does not parse: \[\[corner\]\] number 1: 'vdd' is of the wrong type}

    test corners-1.8 {a missing limits file fails} -body {
        apart::corners::read [file join [temporaryDirectory] absent.limits.toml]
    } -returnCodes error -match glob -result {limits file */absent.limits.toml is missing}

    test corners-1.9 {a limits file that is not TOML fails with the parser's word} -body {
        apart::corners::read [apart_test::limits not_toml "kit = \"sky130\"\n\[\[corner\]\nname = \n"]
    } -returnCodes error -match glob -result {limits file */not_toml.toml does not parse: *TOMLDecodeError*}

    test corners-1.10 {a resistor corner other than low, nom or high fails} -body {
        apart::corners::read [apart_test::limits res_mid [join {
            {kit = "sky130"}
            {[[corner]]} {name = "ff_125C_rmid"} {process = "ff"} {vdd = 3.3} {temp = 125} {res = "mid"}
        } \n]]
    } -returnCodes error -match glob -result {corner ff_125C_rmid in */res_mid.toml: 'res' is mid, not low, nom or high}

    test corners-1.11 {a limits file without corners fails} -body {
        apart::corners::read [apart_test::limits no_corners "kit = \"sky130\"\n"]
    } -returnCodes error -match glob -result {limits file */no_corners.toml has no \[\[corner\]\] tables}

    # HEADER
    test corners-2.1 {a nominal header repeats the section with absolute paths} -body {
        set header [apart::corners::header [apart_test::corner process ss vdd 3.3]]
        list [lsearch -inline -all -glob [split $header \n] *parameters_*] \
            [lsearch -inline -all -glob [split $header \n] *rescap*] [lrange [split $header \n] end-1 end]
    } -result [list \
        [list ".include \"$pdk/continuous/parameters_fet_ss.spice\"" \
            ".include \"$pdk/continuous/parameters_res_nom.spice\"" \
            ".include \"$pdk/continuous/parameters_cap_nom.spice\""] \
        [list ".include \"$pdk/rescap/res_typical__cap_typical.spice\"" \
            ".include \"$pdk/rescap/res_typical__cap_typical__lin.spice\""] \
        {{.temp 27} {.param vdd=3.3}}]

    test corners-2.2 {an ss corner with low resistors and capacitors takes their files} -body {
        set header [apart::corners::header [apart_test::corner process ss vdd 3.3 res low cap low]]
        list [lsearch -inline -all -glob [split $header \n] *parameters_*] \
            [lsearch -inline -all -glob [split $header \n] *rescap*]
    } -result [list \
        [list ".include \"$pdk/continuous/parameters_fet_ss.spice\"" \
            ".include \"$pdk/continuous/parameters_res_low.spice\"" \
            ".include \"$pdk/continuous/parameters_cap_low.spice\""] \
        [list ".include \"$pdk/rescap/res_low__cap_low.spice\"" \
            ".include \"$pdk/rescap/res_low__cap_low__lin.spice\""]]

    test corners-2.3 {a seed takes the mismatch section and sets the seed} -body {
        set header [split [apart::corners::header [apart_test::corner] -seed 7] \n]
        list [lsearch -inline $header {.param MC_MM_SWITCH=*}] [lindex $header end]
    } -result {{.param MC_MM_SWITCH=1} {.options seed=7}}

    test corners-2.4 {a process the model library has no section for fails} -body {
        apart::corners::header [apart_test::corner name odd_27C process nokit]
    } -returnCodes error -match glob -result {corner odd_27C: 'nokit' is not a section of */sky130.lib.spice}

    # The resistor parameter of the low corner is 300 ohm a square below the
    # nominal 2000, so one xhigh_po resistor of the low header measures about
    # 15 % lower.
    variable resistor_deck {resistance of one sky130_fd_pr__res_xhigh_po_0p35, 10 um long
@HEADER@
Vr a 0 1
Xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1
.control
op
let r_ohm = 1 / abs(i(vr))
echo "r_ohm = $&r_ohm"
.endc
.end
}

    test corners-3.1 {the ss header with low resistors gives a lower res_xhigh_po than with nominal ones} -body {
        variable resistor_deck
        set folder [apart_test::folder resistor]
        set runs {}
        foreach res {low nom} {
            set header [apart::corners::header [apart_test::corner name ss_$res process ss vdd 3.3 res $res cap $res]]
            lappend runs [apart_test::run ss_$res [file join $folder $res] \
                [apart::ngspice::render $resistor_deck [dict create @HEADER@ $header]] r_ohm]
        }
        set results [apart::ngspice::run_all $runs 2]
        set low [dict get $results ss_low common r_ohm]
        set nom [dict get $results ss_nom common r_ohm]
        list [expr {$low < $nom}] [expr {abs($low / $nom - 0.85) < 0.03}] [expr {$nom > 1e4}]
    } -result {1 1 1}
}

apart_test::finish

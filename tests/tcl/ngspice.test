source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval apart_test::ngspice {
    namespace import ::tcltest::*

    # RENDER
    variable template {stepped resistor
V1 a 0 @VDD@
R1 a 0 1k
.control
op
* POINT
@ALTERS@
op
echo "i_ua = $&i_ua"
* END POINT
.endc
.end
}

    test ngspice-1.1 {render fills the template and repeats the point block for each point} -body {
        variable template
        apart::ngspice::render $template {@VDD@ 1.8} {{{alter r1 = 2k}} {{alter r1 = 3k} {alter v1 = 1}}}
    } -result {stepped resistor
V1 a 0 1.8
R1 a 0 1k
.control
op
echo "point = 1"
alter r1 = 2k
op
echo "i_ua = $&i_ua"
echo "point = 2"
alter r1 = 3k
alter v1 = 1
op
echo "i_ua = $&i_ua"
.endc
.end
}

    test ngspice-1.2 {render with a fill the template has no placeholder for fails} -body {
        variable template
        apart::ngspice::render $template {@VDD@ 1.8 @LOAD@ 1f} {{{alter r1 = 2k}}}
    } -returnCodes error -result {deck template has no @LOAD@}

    test ngspice-1.3 {render that leaves a placeholder unfilled fails} -body {
        variable template
        apart::ngspice::render $template {} {{{alter r1 = 2k}}}
    } -returnCodes error -result {deck template's @VDD@ is not filled}

    test ngspice-1.4 {render of points into a template without the point block fails} -body {
        apart::ngspice::render "plain\nV1 a 0 1\n.control\nop\n.endc\n.end\n" {} {{{alter v1 = 2}}}
    } -returnCodes error -result {deck template has no block between '* POINT' and '* END POINT'}

    test ngspice-1.5 {render of points into a block without @ALTERS@ fails} -body {
        apart::ngspice::render "plain\n.control\n* POINT\nop\n* END POINT\n.endc\n.end\n" {} {{{alter v1 = 2}}}
    } -returnCodes error -result {deck template's point block has no @ALTERS@}

    test ngspice-1.6 {render without points leaves a template without the block as it is} -body {
        apart::ngspice::render "plain @X@\n.end\n" {@X@ deck}
    } -result "plain deck\n.end\n"

    # PARSE
    # Lines as ngspice 45 prints them: the meas line, then the deck's echo.
    variable output {
Note: No compatibility mode selected!

Circuit: stepped resistor

No. of Data Rows : 1
i_rest_ua           =  1.800000e+03
i_rest_ua = 1800
point = 1
i_ua = 900
point = 2
i_ua = 600
Note: Simulation executed from .control section
}

    test ngspice-2.1 {parse splits the run's names from each point's} -body {
        variable output
        apart::ngspice::parse run $output i_rest_ua i_ua 2
    } -result {common {i_rest_ua 1800} points {{i_ua 900} {i_ua 600}}}

    test ngspice-2.2 {a garbled result line fails} -body {
        apart::ngspice::parse run "first_edge          =  6.097771e-10\ndelay_ps = 1.78l673e+02\n" {first_edge delay_ps}
    } -returnCodes error -result {run: result line 'delay_ps = 1.78l673e+02' does not parse}

    test ngspice-2.3 {an empty value, as the echo of a failed measure prints it, fails} -body {
        apart::ngspice::parse run "delay_ps = \n" delay_ps
    } -returnCodes error -result {run: result line 'delay_ps =' does not parse}

    test ngspice-2.4 {a value that is not finite fails} -body {
        apart::ngspice::parse run "delay_ps = nan\n" delay_ps
    } -returnCodes error -result {run: result line 'delay_ps = nan' does not parse}

    test ngspice-2.5 {a failed measure fails and names the measure} -body {
        apart::ngspice::parse run " meas tran slow_rise_in when v(s1)=0.9 rise=1 failed!\nslow_rise_ps = 12\n" slow_rise_ps
    } -returnCodes error -result {run: measure slow_rise_in failed}

    test ngspice-2.6 {an error line of ngspice fails and is quoted} -body {
        apart::ngspice::parse run "Error: measure  never  when(WHEN) : out of interval\nx = 1\n" x
    } -returnCodes error -result {run: ngspice reported 'Error: measure  never  when(WHEN) : out of interval'}

    test ngspice-2.7 {a value printed twice with different values fails} -body {
        apart::ngspice::parse run "x           =  1.000000e+00\nx = 1.5\n" x
    } -returnCodes error -result {run: x printed twice with different values}

    test ngspice-2.8 {a name that is not printed fails} -body {
        variable output
        apart::ngspice::parse run $output {i_rest_ua i_peak_ua} i_ua 2
    } -returnCodes error -result {run: no i_peak_ua in the ngspice output}

    test ngspice-2.9 {a wrong count of points fails} -body {
        variable output
        apart::ngspice::parse run $output i_rest_ua i_ua 3
    } -returnCodes error -result {run: 2 of 3 points in the ngspice output}

    test ngspice-2.10 {a point without one of its names fails} -body {
        apart::ngspice::parse run "point = 1\nx = 1\npoint = 2\n" {} x 2
    } -returnCodes error -result {run: point 2 has no x in the ngspice output}

    # RUNS
    # Tiny decks: each real ngspice run here takes a few tens of ms.
    variable current_deck {current through one resistor
V1 a 0 1
R1 a 0 1k
.control
op
let i_ua = abs(i(v1)) * 1e6
echo "i_ua = $&i_ua"
* POINT
@ALTERS@
op
let i_ua = abs(i(v1)) * 1e6
echo "i_ua = $&i_ua"
* END POINT
.endc
.end
}

    variable failing_measure_deck {a measure that never meets its level
V1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
R1 a 0 1k
.control
tran 10p 5n
meas tran never when v(a)=5 rise=1
echo "never = $&never"
.endc
.end
}

    variable quit_deck {a deck that quits with status 3
V1 a 0 1
R1 a 0 1k
.control
op
quit 3
.endc
.end
}

    test ngspice-3.1 {run_all gives each run's results, its points and its CPU time} -body {
        variable current_deck
        set folder [apart_test::folder stepped]
        set deck [apart::ngspice::render $current_deck {} {{{alter r1 = 2k}} {{alter r1 = 4k}}}]
        set results [apart::ngspice::run_all [list [apart_test::run stepped $folder $deck i_ua i_ua 2]] 1]
        set result [dict get $results stepped]
        list [lsort [dict keys $result]] [dict get $result common i_ua] \
            [lmap point [dict get $result points] {dict get $point i_ua}] \
            [string is double -strict [dict get $result cpu_s]] \
            [file isfile [file join $folder ngspice.log]] [file isfile [file join $folder deck.sp]]
    } -result {{common cpu_s points} 1000 {500 250} 1 1 1}

    test ngspice-3.2 {run_all with no workers fails} -body {
        apart::ngspice::run_all {} 0
    } -returnCodes error -result {the worker count must be a whole number of at least 1, not '0'}

    test ngspice-3.3 {run_all with two runs of one name fails} -body {
        set run [apart_test::run same [temporaryDirectory] "" {}]
        apart::ngspice::run_all [list $run $run] 2
    } -returnCodes error -result {two runs share a name}

    test ngspice-3.4 {a non-zero exit of ngspice fails and names the run} -body {
        variable quit_deck
        apart::ngspice::run_all [list [apart_test::run quitter [apart_test::folder quitter] $quit_deck {}]] 1
    } -returnCodes error -match glob -result {quitter: ngspice exited with 3 (*)}

    test ngspice-3.5 {a failed measure of a real run fails and names the run and the measure} -body {
        variable failing_measure_deck
        apart::ngspice::run_all [list [apart_test::run "never met" [apart_test::folder never] $failing_measure_deck never]] 1
    } -returnCodes error -match regexp \
        -result {^never met: (measure never failed|ngspice reported 'Error: measure +never .*')$}

    test ngspice-3.6 {every run goes to its end, and the errors come together in the runs' order} -body {
        variable current_deck
        variable quit_deck
        variable failing_measure_deck
        set folder [apart_test::folder together]
        set good [apart::ngspice::render $current_deck {} {{{alter r1 = 2k}}}]
        set runs [list \
            [apart_test::run quitter [file join $folder quitter] $quit_deck {}] \
            [apart_test::run good [file join $folder good] $good i_ua i_ua 1] \
            [apart_test::run never [file join $folder never] $failing_measure_deck never]]
        catch {apart::ngspice::run_all $runs 2} message
        list [llength [split $message \n]] [string match {quitter: ngspice exited with 3 *} [lindex [split $message \n] 0]] \
            [string match {never: *never*} [lindex [split $message \n] 1]] \
            [file isfile [file join $folder good cpu.txt]]
    } -result {2 1 1 1}

    # A stand-in for ngspice, so the driver meets output no real run gives.
    test ngspice-3.7 {a garbled result line of a run fails and names the run} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in garbled {echo "delay_ps = 1.78l673e+02"}]
    } -body {
        apart::ngspice::run_all [list [apart_test::run "tile at tt_27C" [apart_test::folder garbled_run] "" delay_ps]] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {tile at tt_27C: result line 'delay_ps = 1.78l673e+02' does not parse}

    test ngspice-3.8 {a stand-in that exits non-zero fails with its error line} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [apart_test::stand_in failing {echo "Error: stand-in ngspice that always fails" >&2
exit 3}]
    } -body {
        apart::ngspice::run_all [list [apart_test::run failing [apart_test::folder failing_run] "" {}]] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -result {failing: ngspice exited with 3 (Error: stand-in ngspice that always fails)}

    test ngspice-3.9 {a program that is not there fails and says it could not run} -setup {
        set saved $apart::ngspice::program
        set apart::ngspice::program [file join [temporaryDirectory] absent ngspice]
    } -body {
        apart::ngspice::run_all [list [apart_test::run absent [apart_test::folder absent_run] "" {}]] 1
    } -cleanup {
        set apart::ngspice::program $saved
    } -returnCodes error -match glob \
        -result {absent: ngspice exited with 127 (*: cannot run */absent/ngspice: No such file or directory)}

    test ngspice-3.10 {the driver is ngspice again after the stand-ins} -body {
        set apart::ngspice::program
    } -result ngspice
}

apart_test::finish

namespace eval apart::command {
    variable usage {usage: apart-time-sizer COMMAND [--option value ...]

commands:
  characterise   delays of every line variant's three-stage tile at the locked
                 corners, and each variant's mismatch at tt
                 --corners a,b  --tiles a,b  --workers N  --step 5p
                 --seeds N  --output runs/stage  --mismatch yes|no
  report         rewrites summary.md from the tables that characterise wrote
                 --output runs/stage}
}

proc apart::command::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        characterise {apart::characterise::main $arguments}
        report {apart::characterise::report $arguments}
        help - -h - --help {puts $usage}
        default {error "unknown command '$command'\n$usage"}
    }
}

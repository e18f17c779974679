# Kit generator transistors for area_bench.sh, one NAME.gds each in the current folder

proc fail {message} {
    puts stderr "magic_mos: $message"
    exit 2
}

foreach kind {nfet pfet} {
    if {[info commands sky130::sky130_fd_pr__${kind}_01v8_draw] eq ""} {
        fail "the kit's generator for ${kind}_01v8 is not loaded"
    }
}

# defaults left as the generator sets them
set kept {m topc botc diffcov polycov viasrc viadrn viagate doverlap poverlap full_metal}
set out [open defaults.txt w]
foreach kind {nfet pfet} {
    set defaults [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    set values {}
    foreach key $kept {
        lappend values $key [dict get $defaults $key]
    }
    puts $out "${kind}_01v8 $values"
}
close $out

foreach {name kind w l fingers} $::env(AREA_BENCH_DEVICES) {
    load $name -silent
    # A -dnull session has no box until one is set, and gencell then places nothing.
    box values 0 0 0 0
    set parameters [list w $w l $l nf $fingers guard 0]
    if {[catch {magic::gencell sky130::sky130_fd_pr__${kind}_01v8 M1 {*}$parameters} message]} {
        fail "$name: $message"
    }
    gds write $name.gds
}
quit -noprompt

# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc drc_tile.tcl
set gds $::env(TILE_GDS)
set top $::env(TILE_TOP)
drc off
gds read $gds
load $top
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set result [drc listall why]
set total 0
foreach {why boxes} $result {
    set count [llength $boxes]
    incr total $count
    puts "DRC $count $why"
    foreach box [lrange $boxes 0 3] {
        puts "    at $box"
    }
}
puts "DRC_TOTAL $total"
quit -noprompt

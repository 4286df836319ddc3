# probe.tcl -- Magic: which node each n+ tap (nsd) lands on, in the flat cells
gds read case5.gds
foreach {top pts} {case5_shared {altr_ntap {0.23 1.60} kit_ntap {0.23 3.50}} case5_apart {altr_ntap {0.23 1.60} kit_ntap {5.23 3.50}} case5_alone {altr_ntap {0.23 1.60}}} {
    load $top
    flatten ${top}_probe
    load ${top}_probe
    foreach {what xy} $pts {
        lassign $xy x y
        box [expr {$x-0.01}]um [expr {$y-0.01}]um [expr {$x+0.01}]um [expr {$y+0.01}]um
        select clear
        select area nsd
        puts "PROBE $top $what at ($x,$y) nsd -> node [getnode]"
    }
}
quit -noprompt

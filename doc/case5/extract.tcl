# extract.tcl -- Magic: read case5.gds, extract each top cell hierarchically and flat
gds read case5.gds
foreach top {case5_shared case5_apart case5_alone} {
    # hierarchical
    load $top
    select top cell
    port makeall
    extract all
    ext2spice lvs
    ext2spice -o ${top}_hier.spice
    # flat
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    port makeall
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o ${top}_flat.spice
}
quit -noprompt

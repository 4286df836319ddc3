# Second review, case 5: a shared n-well joins KAPWR to VVDD

**The case holds.** When altr_tap_1 sits in row 1 and the kit's tap cell
sky130_fd_sc_hd__tapvpwrvgnd_1 sits in the flipped row 2, the two rows share the VPWR rail. Magic
then extracts KAPWR and VPWR (the gated VVDD) as one node, joined through their common n-well.
With the same two cells apart, and with altr_tap_1 alone, the two nets stay separate.

**Run:** `bash doc/case5/run.sh`, with Magic 8.3.629, on the src altr_tap_1 as now drawn. It
works in build/case5:
- `place.py` (gdstk) places the cells.
- `extract.tcl` reads the GDS and, for each top cell, runs `port makeall`, `extract all` and
  `ext2spice lvs`, first hierarchically and then on a flattened copy.
- `probe.tcl` reports which node each n+ tap lands on.

**What was placed:**
- `case5_shared`: altr_tap_1 at (0, 0), and the kit tap mirrored about x at (0, 5.44). Its VPWR
  rail lies on y = 2.72 and its body on y = 2.72 to 5.44. The two n-wells overlap over
  y = 2.53 to 2.91.
- `case5_apart`: the same two cells, with the kit tap 5 um to the right. A bare met1 strip joins
  the two VPWR rails and has no n-well under it, so the only difference from `case5_shared` is
  the well overlap.
- `case5_alone`: altr_tap_1 by itself.

**What the run prints:**

    .subckt case5_alone VGND VPWR KAPWR
    .subckt case5_apart VGND VPWR KAPWR
    .subckt case5_shared VGND VPWR
    PROBE case5_shared altr_ntap at (0.23,1.60) nsd -> node VPWR
    PROBE case5_shared kit_ntap at (0.23,3.50) nsd -> node VPWR
    PROBE case5_apart altr_ntap at (0.23,1.60) nsd -> node KAPWR

In `case5_shared`, KAPWR is gone from the port list: it merged with VPWR through the well.
Magic also warns `Ports "altr_tap_1_0.KAPWR" and "VPWR" are electrically shorted`.

**What this means:** any two rows that share a VPWR rail, where one holds altr_tap_1 and the
other holds a kit tap (or any kit cell whose well is tied to VPWR), tie the always-on supply to
the gated rail and so bypass the header switch.

**Not run:**
- DRC of these placements.
- Netgen LVS, and any SPICE simulation of the current through the well.
- Any check of which placements altrow's block flow could produce: the blocks are not built yet.

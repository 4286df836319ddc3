# The x-compactor (Part 4)

Every cell is first drawn on a loose grid: each diffusion or gate column stands on a site centre,
with a spare site at each end, and the channel is routed there. The compactor then pulls the
columns to the left as far as the rule table allows, keeping the placement, the route and every
shape's height. The cell is drawn again at the new columns, so the views, the extraction and the
benches all see the compacted layout.

## How it works

The loose cell is drawn a second time, raw: each device keeps its own lvtn, hvtp or hvntm box,
and each signal pin gets the two met1 landings that a router will drop on it. Every vertical edge
of every shape hangs on a column (or on a cell side) at a fixed offset, so the graph is kept on
the columns. An edge x[v] >= x[u] + w stands for the strongest rule between any two shapes of the
two columns:

* a spacing rule between two shapes that are apart, when their vertical gap is under the rule.
  The whole rule holds in x at any such gap, because Magic checks a square round each corner;
* an enclosure or extension rule where one shape reaches past the other in x (the diffusion past
  a gate, lvtn round a gate), by the rule or by what the loose cell has where that is less;
* shapes of one layer that touch keep touching, and a width rule holds where a shape spans two
  columns;
* the worst neighbour beyond each side (the template's `compactor.neighbour`), and every shape
  inside the cell.

The derived layer gate (poly over diffusion) carries licon.11, hvtp.3, hvtp.4, lvtn.3a and lvtn.4b.
hvtp.4 and lvtn.3a hold only against gates that their implant does not cover. A diffusion edge
that lies inside another diffusion (a narrower device across a shared contact) is no edge of the
merged layer, so poly.4 does not see it. Implants of one kind closer than their spacing are merged
after compaction, as before, so lvtn.2, hvtp.2 and hvntm.2 are kept only to the neighbour.

The longest path from the left side (Bellman-Ford on integer nm) gives each column its least x and
the cell its bound. A positive cycle stops the cell's build, and the error names the rules in the
cycle. The second pass moves each pin column onto an li1 track and the KAPWR column onto a met2
track, left to right, each to its next track, and rounds the width up to whole sites. Each move is
the least the column can take, so no other order of moves gives a narrower cell.

| template | neighbour strips (distance from the side, um) |
|---|---|
| src | diff 0.135, altr_tap_1's tap 0.145, poly 0.105, li1 0.085, met1 0.07; the kit's hvtp edge strip (y 1.25 to 2.72) at the side |
| hv | diff 0.215 (altr_tap_1's p+ tap is 0.155 from its side, hvdifftap.15b is 0.37), poly 0.105, li1 0.085, met1 0.07, hvntm 0.35 |

## The src bands for low-Vt devices

An lvt N finger now fits under hvtp. The lvt N band is 0.37 to 0.79, so lvtn (0.18 round the gate)
ends at 0.97 and keeps 0.19 off the VGND edge. The hvtp band starts at 1.35, lvtn.9 (0.38) over
that. An hvt P finger that fits the hvt band (1.53 to 2.465, 0.935 wide) stands there, with its
hvtp starting at 1.35. A wider one (altr_aobuf_2's P2, altr_hdrsw_4's header) starts at 1.485 and
its own hvtp piece reaches down to 1.305, where the compactor keeps lvtn off it in x. Note that
the low-Vt gate then sits exactly 0.74 below an hvt gate, which is the Magic deck's
gate-to-gate rule.

## Results

The widths below come from `python -m altrow.cli compaction`, run at commit 2dd4292 and again at
774808a with the same layout sources. The second run wrote the full table (*Compaction table*,
`doc/compaction-table.md`). Sites are 0.46 um in src and
0.48 um in hv.

| cell | src before | src bound | src after | hv before | hv bound | hv after |
|---|---|---|---|---|---|---|
| altr_aobuf_2 | 9 | 6.36 | 8 | 19 | 16.44 | 18 |
| altr_hdrsw_4 | 19 | 10.79 | 12 | 35 | 28.03 | 29 |
| altr_dfxtp_wpms_1 | 45 | 32.48 | 35 | 51 | 42.29 | 44 |
| altr_srdfxtp_wpms_1 | 49 | 41.57 | 46 | 57 | 46.04 | 49 |
| altr_tap_1 | 1 | 1.00 | 1 | 1 | 1.00 | 1 |
| altr_fill_1 | 1 | 0 | 1 | 1 | 0 | 1 |

No cell came out wider than its loose layout. Five of the twelve cell views (42%) are within one
site of their bound, against the specification's target of 90%. Every miss is a logic cell with
two to five pinned columns, and each pin on the critical path costs up to a site where its least
x falls just past a track. The kit puts its own pins on the same li1 tracks (1561 of its 1707
signal pins cover one), but with li1 pin shapes wide enough to reach a track from an off-track
gate, which our 0.17 pin strips cannot.

In src, altr_aobuf_2 went from 11.26 to 10.01 um2 against 5.00 for
sky130_fd_sc_hd__lpflow_clkbufkapwr_2 (same run). altr_dfxtp_wpms_1 went from 56.30 to 43.79 um2
against 20.02 for sky130_fd_sc_hd__dfxtp_1 in that run, and from 53.80 to 45.04 um2 in the table
made at 4b49627, where its placement of least channel need is one site wider. Along the longest paths, li.3 binds most: our diffusion
contact straps are 0.33 wide (li.5 taken sideways), where the kit's are 0.17 with li.5 at the
ends. Next come poly.4 beside a wider neighbour's diffusion, and m1.2 between the met1 via pads,
which m1.6 makes 0.36 wide.

## Sign-off

The sign-off runs `signoff run signoff/altr_src.toml -D set=ci` and `signoff run
signoff/altr_hv.toml -D set=ci` were made on the working tree just before commit 2dd4292, which
holds the same layout sources. Every drawn cell passes drc, lvs, pex, lef and original in both
templates, the abutment rows pass (150 junctions in src, 78 in hv), and the committed LEFs equal
the built ones. The locked rows after extraction:

| row | src | hv | limit |
|---|---|---|---|
| retention_wpms_q, least | 99.998% | 99.9999% | >= 90% |
| retention_wpms_collapse, greatest | 0.00022% | 0.00004% | <= 10% |
| retention_wpms_sleep, greatest | 0.331 nA | 0.910 nA | <= 500 nA |
| wpms_write_margin, least | 34.70% | 40.05% | >= 20% |

The faults are caught as before: router_swaps_nets by lvs, keeper_on_gated_rail by
retention_wpms_q, bleeder_inverted by retention_wpms_collapse, keeper_on_gated_rail_refused and
keeper_length_refused by their refusals, and master_port_open by retention_wpms_sleep in hv. In
src the patched master_port_open cell did not route then. It does since 4b49627 (*Routing a full
src channel*).

# altr_dfxtp_wpms_1: schematic sizing and write margin

altr_dfxtp_wpms_1 is the clock-gated WPMS reference flip-flop: a rising-edge master-slave
register in which each latch is a pair of weak keepers written from both sides through nMOS
ports, the way an SRAM cell is written. Everything sits on VPWR. It is the first cell that the
generator's own placer (Part 2) and channel router (Part 3) draw, in both templates.

## How it works

CK1 turns CLK into CKM, the master phase, and CK2 turns CKM into CKS, the slave phase. While CLK
is low, CKM opens PMA and PMB, and I1 and I2 drive D1 (= !D) onto MA and D2 (= D) onto MB. While
CLK is high, CKS opens PSA and PSB, and I3 and I4 read the master and drive SL and SB. I5 reads SL
and drives Q. The keepers (KMA, KMB in the master, KSA, KSB in the slave) only hold a node. Each
is long and weak, and no keeper ever has to drive the other latch.

| pin | direction | function |
|---|---|---|
| CLK | input | rising edge captures D |
| D | input | data |
| Q | output | D at the last rising edge |
| VPWR, VGND | power, ground | rails |
| VPB, VNB | n-well, p-well | bodies, tied by altr_tap_1 |

## Sizes

Written in src terms (`cells/altr_dfxtp_wpms_1.py`). hv maps every device to the 5 V devices at
L 0.5, and the keepers to L 1.0 at half the W/L.

| devices | type | W / L (src) | hv |
|---|---|---|---|
| CK1N, CK2N, I1N, I2N, I3N, I4N, PMA, PMB, PSA, PSB | nfet_01v8_lvt | 0.42 / 0.28 | 0.75 / 0.5, one finger |
| CK1P, CK2P | pfet_01v8 | 0.42 / 0.15 | 1.4 / 0.5 |
| I1P | pfet_01v8 | 1.00 / 0.15, two fingers | 3.33 / 0.5, two fingers |
| I2P, I3P, I4P | pfet_01v8 | 0.65 / 0.15 | 2.17 / 0.5, two fingers |
| keeper PMOS (K*P) | pfet_01v8_hvt | 0.47 / 0.55 | 0.425 / 1.0 |
| keeper NMOS (K*N) | nfet_01v8 | 0.42 / 0.5 | 0.42 / 1.0 |
| I5P | pfet_01v8 | 0.84 / 0.15, two fingers | 2.8 / 0.5, two fingers |
| I5N | nfet_01v8_lvt | 0.42 / 0.15 | 1.4 / 0.5, two fingers |

The reasons behind the unusual ones:

- **nMOS at L 0.28.** The hv N band is 0.77 um, so an nMOS of W/L above 1.54 folds into two hv
  fingers. Drawn at 0.42/0.15, every hv nMOS took two, and the cell came out 34.08 um wide. That is
  past the latch-up reach of the taps on both sides (drc items LU.2 and LU.3 failed in the middle
  of the cell). At 0.42/0.28 each is one finger and the hv cell is 24.48 um wide.
- **Keepers at W/L 0.84 to 0.85.** That is the weakest keeper hv can draw: W/L below 0.84 in src
  would fold under the least modelled width once hv halves it. The PMOS are 0.47/0.55 and not
  0.42/0.5, because the kit's ss model of pfet_01v8_hvt at 0.42/0.5 conducts microamps with its
  gate at its source (*altr_srdfxtp_wpms_1: retention through a one-second sleep*). That leak also
  pulled on the written node, so the ss margins read with 0.42/0.5 keepers (commit cc77aca, below)
  were the model's, not the cell's.
- **I1P two fingers wide.** On the master's D = 0 write, KMAN pulls D1 down through PMA while I2
  reads D1. With I1P at 0.65 the master's margin fell to -3.4% at ss, -40 C in src.

## Write margin

The `wpms_margin` bench breaks each latch's loop in two DC operating points. First the written
node is held at its old value and the other side of the latch settles in its own fight. Then the
other side is held where it settled and the written node's level is read. The margin is the trip
point of the keeper inverter that reads the node, less that level, as a share of vdd. The bench
prints the master and slave margins for D = 1 and D = 0, and `least_pct`, the least of the four,
for the locked row `wpms_write_margin` (at least 20%).

Least of the cell's four margins after extraction, from `signoff run signoff/altr_src.toml -D
set=ci` and `signoff run signoff/altr_hv.toml -D set=ci` (both in `make check`) at commit
e08c59e:

| template | corner | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| src | tt_027C_1v80 | 35.36% | 36.42% | 36.75% |
| src | ss_125C_1v60 | 35.59% | 36.83% | 37.76% |
| hv | tt_027C_3v30 | 40.07% | 40.34% | 40.76% |
| hv | ss_125C_3v00 | 41.34% | 41.55% | 41.91% |

The bench now covers altr_srdfxtp_wpms_1 too, and the row takes the least over both cells (34.70%
in src and 40.05% in hv, both from the retention flop at tt, -40 C). The schematic runs (`signoff
sim signoff/altr_src.toml wpms_margin --schematic --at temp=-40,27,125 -j 1`, and the same for hv,
at commit 55e5c99) print the same figures to two places. The bench is DC and the extraction adds
only capacitance, so that is expected. In src the least is the master's D = 1 write at tt, -40 C.
In hv all four margins lie within 0.1% of each other.

With the keeper PMOS at 0.42/0.5 (commit cc77aca) the src margins at ss were 32.89%, 33.21% and
29.85% at -40, 27 and 125 C. The leaking ss model of that size pulled them down, more as it got
hotter, while tt and hv moved by less than 1%.

**Second simulation.** `benches/wpms_margin_hand.sp` rebuilds the master's D = 1 write in hv at
tt, 27 C from the kit's devices alone. KMAP (0.425/1.0) has its gate at 1.2571 V, where the bench's
first operating point left MB, and pulls MA up against I1N and PMA in series. It gives MA at
0.0625 V and KMB's trip at 1.3862 V, a margin of 40.11%. The bench prints 40.34% there (schematic,
commit 55e5c99). The same deck prints the unit figures for the hand calculation: KMAP carries
10.33 uA and the series pair is 6070 ohm, so MA sits at 10.33 uA x 6070 ohm = 0.0627 V and the
margin is (1.3862 - 0.0627) / 3.3 = 40.1%. A margin of half or twice this, or of the other sign,
would stand out.

**Function.** The `wpms_function` bench clocks the cell with D changing between edges and reads Q
after each edge. `signoff sim signoff/altr_src.toml wpms_function --schematic --at
temp=-40,27,125 -j 1`, and the same for hv, print `q_ok = 1` at both corners and all three
temperatures (commit 55e5c99, with the keepers of today). No locked row uses it. It was written because the write-margin bench could not see
the fault below.

## What sizing showed

The first topology wrote the slave from the master keeper directly, so only I1, I2 and I3 were
gated logic. Its margins passed, yet in a transient at tt the master flipped at every rising
edge and Q never moved. In a scratch transient of that topology MA fell from 1.8 V to 0.64 V
within about 50 ps of CKS rising. That is faster than the slave keeper's nMOS could pull it, so
the slave node's charge (about 4 fF against 1.2 fF on MA) did most of it through the open port,
and the weak master keeper could not restore the node. The write-margin bench holds the master's
nodes with sources while it measures the slave, so it cannot see this. Writing the slave from I3
and I4 removes the fight between the latches, at the cost of two more gated inverters.

The retargeter's planted fault `keeper_length_dropped` doubles every hv keeper's W/L. On the
schematic that leaves `least_pct` at 34.27% (hv, tt, 125 C), still over 20, so the margin row
could not catch it even if the build went on. The build refuses the cell first (W/L invariant),
and altrow's W/L test fails too. Those two are its catches, and the margin row stays open for it in
`signoff/pending`.

## Placement and routing

The placer pairs each P device with an N device on the same gate net (an inverter's own pair
first, never an lvt N under an hvt P) and orders the pairs by a bounded branch and bound. It
takes the narrowest placement, then the one with fewest diffusion breaks, using the networkx
count of Euler trails in each row as the lower bound. Of the placements that tie, it keeps the one
whose nets stack least, because src has only six met1 tracks. The router runs trunks on those
tracks (hv has nine) and li1 verticals in the columns. It takes the left-edge order under the
vertical constraints, then the longest constraint chain first, then a bounded search, and breaks
constraint cycles with doglegs. Two nets' vias in one column stay two tracks apart, because their
met1 pads on neighbouring tracks are too close, and two nets' pieces may not end and start on one
track across neighbouring columns nearer than a pad and m1.2. A gate column keeps poly.4 from the
diffusion of a wider device across its shared contact. A pin's two access tracks are taken from the
tracks the route leaves free at its column; only where fewer than two are left are the
template's access tracks kept clear and the cell routed again. Where the tracks run out, the cell
is routed again from the next placement of equal width and breaks (up to twelve), then widened
by an empty column and routed again, at most four times, and then refused with the nets named.

## Widths before and after Parts 2 and 3

Width in sites (src 0.46 um, hv 0.48 um). Before: the LEF views committed at commit 530ccd5,
drawn by the fixed-order placement and direct wiring. After: `make build` at commit cc77aca, which
derives every column order with the placer and routes every signal net with the channel router.

| cell | src before | src after | hv before | hv after |
|---|---|---|---|---|
| altr_tap_1 | 1 | 1 | 1 | 1 |
| altr_fill_1 | 1 | 1 | 1 | 1 |
| altr_aobuf_2 | 9 | 9 | 19 | 19 |
| altr_hdrsw_4 | 19 | 19 | 35 | 35 |
| altr_dfxtp_wpms_1 | not drawable | 45 | not drawable | 51 |

The derived orders of altr_aobuf_2 and altr_hdrsw_4 are as narrow as the ones their sources used
to give, and the tap and filler hold no device, so those widths are unchanged. Before Parts 2 and 3 the flip-flop could not be built: in src its pfet_01v8 devices
needed holes in the hvtp strip, and in hv its master nodes joined P-only and N-only columns, which
the direct wiring could not route. Its placement has 4 P and 1 N diffusion breaks in src, and 4
and 2 in hv.

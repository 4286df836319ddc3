# Checks of the characteriser's figures

The characteriser (src/altrow/characterise/) writes each cell's Liberty from transients on its extracted netlist. Signoff's arcs check simulates its figures again, the delay and slew tables within 5% and the capacitance, leakage and energy within a factor of 1.35, and it runs each setup and hold to see the cell work there and fail 30% short of it. Those bounds are loose for everything but delay and slew, so each of the other figures also got one comparison of our own, made outside the characteriser, either by hand from the netlist and the kit's model parameters or by a plain ngspice deck. Every comparison is at src tt_027C_1v80 (27 C, 1.8 V) and is tight enough to show a factor of 2 or a rise and fall swapped.

## Results

The Liberty is lib/src/altr_src__tt_027C_1v80.lib from run 1. The runs are listed at the end.

| figure | cell and point | Liberty | hand or second | Liberty / other | runs |
|---|---|---|---|---|---|
| A rise_capacitance | altr_aobuf_2 | 1.7284 fF | 1.711 fF, hand | 1.010 | 1, 6 |
| A fall_capacitance | altr_aobuf_2 | 1.7290 fF | 1.711 fF, hand | 1.011 | 1, 6 |
| leakage_power when !A | altr_aobuf_2 | 0.0054576 nW | 0.0054577 nW, op | 1.000 | 1, 2 |
| leakage_power when A | altr_aobuf_2 | 0.0030695 nW | 0.0030694 nW, op | 1.000 | 1, 2 |
| leakage_power when CLK&D&!Q | altr_dfxtp_wpms_1 | 0.47433 nW | 0.47433 nW, op | 1.000 | 1, 4 |
| X rise_power | altr_aobuf_2, 0.01 ns, 0.0005 pF | 14.361 fJ | 14.367 fJ, integ | 1.000 | 1, 3 |
| X fall_power | altr_aobuf_2, 0.01 ns, 0.0005 pF | 19.330 fJ | 19.315 fJ, integ | 1.001 | 1, 3 |
| X rise_power + fall_power | altr_aobuf_2, 0.01 ns, 0.0005 pF | 33.69 fJ | 27.22 fJ, hand C·V² (a lower bound) | 1.238 | 1, 6 |
| X fall_power | altr_aobuf_2, 0.01 ns, 0.0005 pF | 19.33 fJ | 19.59 fJ, hand C·V² of n1 | 0.987 | 1, 6 |
| setup_rising rise_constraint | altr_dfxtp_wpms_1, CLK 0.01 ns, D 1.5 ns | 665.6 ps | 670.6 ps, sweep | 0.993 (5 ps) | 1, 5 |
| setup_rising fall_constraint | same | 1028.8 ps | 1028.8 ps, sweep | 1.000 | 1, 5 |
| hold_rising rise_constraint | same | -412.5 ps | -412.5 ps, sweep | 1.000 | 1, 5 |
| hold_rising fall_constraint | same | -847.7 ps | -857.7 ps, sweep | 0.988 (10 ps) | 1, 5 |

Every figure agrees with its second simulation within the step of the search or the tolerance of the integration. The hand figures land within 24%, and the energy one falls on the side it should.

## Pin capacitance by hand

The gate of each device on A is taken as a plate of oxide over its drawn area, using the kit's toxe (4.148 nm for nfet_01v8, 4.23 nm for pfet_01v8_hvt, epsrox 3.9). The wiring capacitors on A come from the extracted netlist. n1 swings against A, so the charge through Cw6 (A to n1) is counted twice.

| part | fF |
|---|---|
| X3, pfet_01v8_hvt 0.64 x 0.15 um at 8.163 fF/um2 | 0.784 |
| X4, nfet_01v8 0.42 x 0.15 um at 8.325 fF/um2 | 0.524 |
| Cw0 to Cw6, A to every other net | 0.297 |
| Cw6 once more | 0.106 |
| sum | 1.711 |

The plate leaves out the overlap and fringe capacitance and overstates the channel, which forms only above threshold. Here the two roughly cancel. We would not count on that in another cell, so the test allows 0.7 to 1.4 times the hand sum.

## Leakage from operating points

A static gate has a DC operating point, so benches/characterise_hand.sp takes the supply current of altr_aobuf_2 from an `op` in each state rather than a long hold. Its six devices are written out with the junction areas and perimeters of the extracted netlist, because the junctions to VPB carry most of this cell's leakage. This keeps the deck free of build/ for the test. VPWR has no device in this cell and draws nothing.

The flop's two latches are static too. benches/characterise_hand_flop.sp solves all eight states with nodesets on MA, MB, SL, SB and Q, and every state agrees with the Liberty to the six digits that the deck prints. The table gives CLK&D&!Q, which has both off pass transistors of the master between opposite levels.

| state | Liberty (nW) | op (nW) |
|---|---|---|
| !CLK&!D&!Q, CLK&!D&!Q | 0.54911 | 0.54911 |
| !CLK&!D&Q, CLK&!D&Q | 0.49979 | 0.49979 |
| !CLK&D&!Q, CLK&D&!Q | 0.47433 | 0.47433 |
| !CLK&D&Q, CLK&D&Q | 0.42254 | 0.42254 |

Note that a Liberty written by an earlier version of the characteriser, in the working tree at the same commit, had this flop's states between -0.885 and 2.21 nW, two of them negative, while its altr_aobuf_2 leakage was already right. This check would have caught it.

## Internal energy

Over one full cycle of A, the supply gives each switching node its C·V². A falling takes n1 up from KAPWR, and A rising takes X up, with the load's C·V² taken out by the characteriser. Short-circuit current and the charge through the coupling between n1 and X come on top, so C·V² of the two nodes is a lower bound on rise_power + fall_power. Each junction is taken at its mean capacitance over a reverse bias from 0 to vdd, from the model's cjs, mjs and pbs (area), cjsws (sidewall) and cjswgs (gate edge).

| node | gates (fF) | junctions (fF) | wiring (fF) | total (fF) | C·V² (fJ) |
|---|---|---|---|---|---|
| n1 | 3.950 | 0.724 | 1.371 | 6.046 | 19.59 |
| X, without the load | | 1.909 | 0.447 | 2.356 | 7.63 |

Over the whole 5 by 5 grid, rise_power + fall_power is 1.20 to 1.37 times the bound, and fall_power is 0.96 to 1.07 times n1's C·V². rise_power is nearly twice X's own C·V² (14.4 fJ against 7.6 fJ). benches/characterise_hand_energy.sp integrates the supply current with ngspice's `meas ... integ` at the first grid point and gets the same 14.4 fJ, so the extra is in the circuit and not in the characteriser's window. We have not split it further.

## Setup and hold

benches/characterise_hand_constraint.sp uses the table point with CLK at 0.01 ns and D at 1.5 ns, where the rise and fall tables differ by 363 ps (setup) and 435 ps (hold), so a swap would show. A first CLK edge sets Q to the old level, and the capture under test is at 10 ns. A capture passes when Q ends on the new level and crosses 50% within 1.1 times the unconstrained clock to Q (339.9 ps rising, 421.6 ps falling). D is moved 50 ps either side of each Liberty value in 5 ps steps, and then 30% short of it and 30% past it. The rise_constraint rows move D up, and the fall_constraint rows move it down.

| table | Liberty (ps) | least passing (ps) | 20 ps short | 20 ps past | 30% short | 30% past |
|---|---|---|---|---|---|---|
| setup rise_constraint | 665.6 | 670.6 | slow (384.8 ps) | passes | Q stays low | passes |
| setup fall_constraint | 1028.8 | 1028.8 | slow (488.5 ps) | passes | Q stays high | passes |
| hold rise_constraint | -412.5 | -412.5 | slow (513.3 ps) | passes | Q stays high | passes |
| hold fall_constraint | -847.7 | -857.7 | slow (389.4 ps) | passes | Q stays low | passes |

The 5 ps on setup rise comes from the reference. The deck's own is 339.9 ps with D settled well ahead, while the characteriser's (the Liberty's cell_rise at this slew and the first load) is 341.1 ps. At the Liberty's value the deck sees 375.1 ps, which passes the characteriser's limit of 375.2 ps and misses the deck's by 1.2 ps. Both are within the 6 ps step of the search that wrote that Liberty.

## The header asleep

In a block, nothing drives the gated rail but the header, so altr_hdrsw_4's SLEEP state is measured with VPWR left to the cell and 1 pF on it. tests/test_hdrsw_asleep.py holds each library's figure against a deck of its own (tests/cases/hdrsw/asleep.sp): the extracted header with KAPWR, VPB and SLEEP at vdd, VPWR on 1 pF only, held 100 ms with Gear integration, taking the supply power at the end. The Liberty must be within 5% of the deck.

| library | Liberty (nW) | deck (nW) | Liberty / deck | VVDD at the end |
|---|---|---|---|---|
| src tt_027C_1v80 | 0.021640 | 0.021640 | 1.000 | 66 nV |
| src ss_125C_1v60 | 0.073655 | 0.073655 | 1.000 | 0.49 uV |
| hv tt_027C_3v30 | 0.00057846 | 0.00057750 | 1.002 | 0.9 nV |
| hv ss_125C_3v00 | 0.17088 | 0.17088 | 1.000 | 0.48 uV |

The Liberty is the one `make lib` wrote in run 7. With VPWR held at vdd, as every state was measured before, the same deck gives the bleeder's on-current instead (164326 nW in src tt, 509418 nW in hv tt).

## The test

tests/test_characterise_hand.py reads the Liberty with `read_liberty` and holds it against the hand figures above (the devices and wiring of altr_aobuf_2 are written into it from the extracted netlist). It also runs benches/characterise_hand.sp, which takes about 6 s. A missing or unreadable Liberty is an error, never a skip.

| test | passes when |
|---|---|
| input capacitance | rise and fall capacitance of A are 0.7 to 1.4 times 1.711 fF |
| energy of a cycle | rise_power + fall_power at every grid point is 1.0 to 1.8 times 27.22 fJ |
| falling A charges n1 | fall_power at every grid point is 0.8 to 1.4 times 19.59 fJ and above rise_power |
| leakage | each state's leakage_power is 0.8 to 1.25 times the deck's op figure |

Copies of the Liberty with the capacitance halved or doubled, the energy halved or doubled, rise_power and fall_power swapped, the leakage doubled or its two states swapped, the file cut in half or absent each failed the test.

## Runs

Runs 1 to 6 were made from the project's root on commit d52a4bd ("The block's strap clearance named, ..."), with the characteriser, lib/ and the other uncommitted edits of the working tree in place. ngspice is ngspice-45, one thread per run.

1. `make lib` on the sources of commit 5e274a1 (`python3 -m altrow.cli lib --jobs 8`), which printed "altrow: lib: wrote lib/src/altr_src__tt_027C_1v80.lib (7 cells)". Its `signoff extract` wrote build/src/extracted/, which runs 3 to 5 read.
2. `ngspice -b benches/characterise_hand.sp` (a_low_nw = 0.00545766, a_high_nw = 0.003069446)
3. `ngspice -b benches/characterise_hand_energy.sp` (rise_fj = 14.36695, fall_fj = 19.31516)
4. `ngspice -b benches/characterise_hand_flop.sp`
5. `ngspice -b benches/characterise_hand_constraint.sp` (about 1 minute)
6. `PYTHONPATH=src python3 -m pytest -q tests/test_characterise_hand.py` (4 passed)
7. `make lib` on the sources of commit ae14b46 with the header's SLEEP state measured as above, in 1736 s on 8 workers, and then `python3 -m pytest -q tests/test_hdrsw_asleep.py` (10 passed).

## Not run

The hv template and the ss corners were not checked, but for the header asleep, and neither were the retention flops. Delay and slew were left out because signoff's arcs check simulates them again. The flop's pin capacitances, its CLK internal_power and its Q energies have no check here, and setup and hold were checked at one table point only. Pin capacitance was compared by hand only, and the flop's leakage by a second simulation only, not by a hand sum over its off devices.

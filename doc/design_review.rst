Design review
=============

The plan's design review (*altrow: design review of the architecture*) found R1 to R14 in a first
round. A second round, the building of the first four cells and a further reading of the changed
plan found S1 to S12, and later builds and a third review found S13 to S36. The tables below give
each finding as a failing case, how severe it is, what was changed in the plan, and what covers it
in the project today. The rows found here while building (F, W, C, L, T, B, K, D and E) stand in
their own sections.

Severity is one of three levels:

* **high**: the design itself is wrong. A cell or block built to the old plan would lose its
  retained bit, join two supplies, break a design rule or miss a locked row, or a bench or row
  would pass a design that should fail.
* **medium**: the design is sound, but a flow or sign-off step would fail or report the wrong
  thing and the failure would show before a release, or a cell would be weaker than it should be
  without missing a locked row.
* **low**: time, resources, or a small cost in leakage.

"Covered by" names a pytest test (run by ``make check``), a sign-off run, a report in ``doc/``, or
the row of ``signoff/pending`` that holds the finding open until its part is built. The sign-off
runs are ``signoff run signoff/altr_src.toml -D set=ci`` and ``signoff run signoff/altr_hv.toml
-D set=ci``, both run by ``make check``. A row of the form ``altr_*:CHECK`` stands for the two rows
of that check, one per template.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With CLK held low through sleep, the WPMS master's nMOS write ports stay open, because
       their phase CLKB is on KAPWR and stays high. The master keeper then drives the collapsed
       output of I1 and, through the PMOS of I1, holds VVDD near KAPWR minus Vtn. The VVDD hold
       row fails in both templates.
     - high
     - Both retention flops take SLEEP. Their clock generator is on KAPWR and forces both port
       phases off while SLEEP is 1. During the hold no KAPWR node may have a conducting path to a
       gated node. The benches hold D at 0 and at 1.
     - For altr_srdfxtp_wpms_1, ``spec:retention_wpms_collapse`` and ``spec:retention_wpms_sleep``
       in both sign-off runs (at commit e08c59e VVDD ends the hold under 0.0003% and the flop
       draws at most 0.92 nA), with D held at 0 and at 1. The fault ``master_port_open`` is
       caught by ``spec:retention_wpms_sleep`` in both templates, in src since commit 4b49627,
       where its patched cell first routes (*Routing a full src channel*). For altr_srdfxtp_tgms_1,
       ``spec:retention_tgms_collapse`` and ``spec:retention_tgms_sleep`` in both runs at commit
       153c513 (at most 0.0003% and 1.16 nA). Its master phase is not forced by SLEEP (T2 below).
   * - R2
     - OpenROAD's pdngen puts a switch under each strap and deletes any switch cell that spans
       fewer than two rows (warning PDN-223). altr_hdrsw_4 is one row high, so nothing would drive
       VVDD.
     - medium
     - The block script places the switches as fixed instances in columns under the KAPWR straps
       and draws their via stacks itself. pdngen draws only the grid.
     - altr_central in both templates (*altr_central: the first block*, ``make block`` and the
       sign-off runs at commit 1a63d36): one switch per row, under the KAPWR strap, routed drc and
       lvs clean. ``test_the_switch_columns_stand_under_the_kapwr_straps``. pdngen's own insertion,
       tried once on the same floorplans, placed none of 14 (src) and 18 (hv) switches (PDN-0223).
   * - R3
     - signoff's kind ``analog`` needs a typical corner and two process extremes, and CI runs tt
       and ss only, so the bank could not be judged in CI.
     - medium
     - The bank is judged as one non-row cell in a configuration of kind ``cells``,
       ``retbank_hv``, with its structural Verilog and its bench.
     - The locked limits of ``retbank_hv`` are of kind ``cells``. The bank and its configuration
       do not exist yet. Held by the ``retbank_hv:*`` rows and ``altrow:brief:block-bank-hv``.
   * - R4
     - VVDD does not collapse by leakage in sleep. Every discharge path runs through a gated PMOS
       whose body sits at KAPWR, reverse-biased junctions feed VVDD, and ngspice's default gmin of
       1e-12 holds VVDD at 75% after 3,000 s (ss, -40 C).
     - high
     - altr_hdrsw_4 holds a bleeder from VVDD to VGND, gated by SLEEP. Every configuration sets
       gmin to 1e-15 or less. Benches stop their PWL sources in the hold, run the hold as its own
       phase and wait for a bound on dV/dt. ``collapse_us`` is printed.
     - The bleeder NBL (nfet_01v8, 0.42/0.5) is drawn in altr_hdrsw_4 in both templates and is
       matched by the lvs item of altr_hdrsw_4 in both sign-off runs, and by
       ``test_header_and_bleeder_connect_as_drawn``. Both configurations set
       ``[spice] options = "gmin=1e-15"``. On the schematic, the hdrsw bench gives a bleed time of
       at most 0.090 us (*altr_hdrsw_4: switch and bleeder sizing*). After extraction,
       ``spec:retention_wpms_collapse`` in both sign-off runs at commit e08c59e (VVDD under 10%
       within 5.1 ns of SLEEP, and under 0.0003% at the end of a 1 s hold), and the fault
       ``bleeder_inverted``, caught by that row in both.
   * - R5
     - A row ``hdrsw.drop_pct <= 5`` at the rated current that the same bench prints can never
       fail, so it bound nothing.
     - high
     - The drop is bound where the switches are used: ``retbank.vvdd_drop_pct <= 5`` with every
       bit toggling at a 20 ns period. The hdrsw bench only records its figures.
     - The hdrsw bench has no spec row. Held by ``retbank_hv:spec`` (bank_active_drop).
   * - R6
     - The bank uses every row cell, but only the central cells, tap and filler exist when the
       first block is routed. Linking fails, and signoff's routed check fails on every cell not
       drawn.
     - medium
     - The first block, ``altr_central``, uses drawn cells only. Its Verilog is written from the
       list of drawn cells. The bank follows once all twelve cells exist.
     - altr_central uses the seven drawn cells and passes signoff's routed drc and lvs in both
       sign-off runs at commit 1a63d36. The routed check's items for the five cells not drawn yet
       stay open as ``altr_*:routed:CELL``.
   * - R7
     - Pending rows are keyed by configuration name. A separate ff and sf configuration would
       have its own name, so no CI row would cover it and the locked list could not take its rows.
       Liberty parts left out would add rows that are not on the locked list.
     - medium
     - Each configuration has the variants ``set=ci`` and ``set=corners`` under one name. Liberty
       that a tool warns on is rewritten, not left out.
     - ``signoff/altr_src.toml`` and ``signoff/altr_hv.toml`` are named ``NAME-$set`` and include
       ``NAME.$set.limits.toml``. The lock item passes in both sign-off runs. The Liberty part is
       held by ``altrow:brief:part5-characteriser``.
   * - R8
     - The always-on buffer drives every clock pin and switch gate. If always-on devices were of
       the keeper type, the hv map would lengthen them and give it a slow falling edge.
     - medium
     - Threshold follows the supply and strength follows the role. Only role ``keeper`` is
       lengthened in hv, and always-on logic is role ``data`` on KAPWR.
     - ``test_hv_retarget_maps_length_and_keeps_wl`` (altr_aobuf_2 keeps L 0.5 and its W/L in hv)
       and ``test_wl_invariant_holds_on_every_built_cell``.
   * - R9
     - In src an lvt N finger near an hvt P device, or under the kit's full-width hvtp strip,
       needs the lvtn.9 and lvtn.3a clearances across the gap between the P and N rows (the kit's
       Magic deck checks 0.74 and 0.36 from gate to gate). A compactor that only constrains shapes
       overlapping in y never sees these, and no move in x mends a gap in y.
     - high
     - The template fixes vertical bands (diffusion, lvtn, hvtp, the greatest lvt N finger), so
       that rules between the rows hold by construction. The compactor also constrains pairs whose
       vertical gap is below the rule and puts the worst neighbour's edge strips beyond both
       boundaries.
     - ``test_bands_keep_rules_between_rows`` and ``test_tap_bands_keep_rules`` hold the bands of
       each template to the rule table, and ``test_src_holds_a_least_lvt_n_finger_under_hvtp``
       the lvt band under hvtp (see S6). The compactor (Part 4) keeps every pair whose vertical
       gap is under the rule, and the neighbour's strips at both sides
       (``test_li1_vertical_gap_limit``, ``test_diagonal_pair_keeps_the_whole_rule``,
       ``test_neighbour_strip_keeps_diff_off_the_sides``); a low-Vt gate keeps 0.74 from an hvt
       gate on the square measure (``test_low_vt_gate_stands_clear_of_an_hvt_gate``). The drc
       items of the six drawn cells and the abutment item pass in both sign-off runs made on the
       sources of commit 2dd4292 (*The x-compactor*, Sign-off).
   * - R10
     - An src N device of W 0.74 in the 0.65 um band folds into 2 x 0.37, below the least W of
       every model bin (0.42). ngspice finds no model and the cell cannot be characterised.
     - medium
     - A device never folds below its least modelled width. A source that would is refused with
       one line naming the cell, the device and the rule.
     - ``test_least_width_finger_passes_and_narrower_fails``,
       ``test_fold_takes_fewest_fingers_that_fit`` and ``test_bad_sources_fail_alone``, which
       builds the review's own case (``tests/cases/cells/altr_fx_bad_fold.py``).
   * - R11
     - Both libraries use the same cell names, and ``signoff extract`` writes to one folder by
       default, so parallel src and hv work would read whichever extraction ran last.
     - medium
     - Every view, the extraction included, is written to a folder per template.
     - ``make`` writes every view under ``build/<template>/``, and each configuration names its
       own template's folders. ``make lib`` extracts with ``signoff extract CONFIG --to
       build/<template>/extracted`` and characterises only those netlists. No test checks the
       folders apart.
   * - R12
     - About 2,200 transient runs per template and corner at 0.65 to 1.0 s each take 24 to
       45 min in one ngspice session, and one cell's model error stops or corrupts the session
       for every other cell.
     - low
     - Each worker holds one session per corner and takes cells and arc groups from a queue.
       Bisection starts from the neighbouring point's answer. A failing cell is caught and
       removed. CI does not characterise, since signoff's arcs check re-simulates the committed
       Liberty.
     - ``make lib`` (*Liberty and Verilog of the central cells*): a pool of worker processes,
       one task per arc group, each with one ngspice session that sources its bench once and
       runs it again with ``alterparam`` and ``reset``. One template at both corners took 10 to
       14 minutes on 8 workers. ``test_a_cell_with_no_model_fails_alone_and_the_others_are_written``.
   * - R13
     - Switch width, the hv keeper length and the TGMS feedback margin were first judged on
       extracted layouts, after the whole generator existed.
     - low
     - The central cells' schematics are simulated first with ``signoff sim CONFIG BENCH
       --schematic``.
     - altr_hdrsw_4 was sized with the hdrsw bench on its schematic, in both templates at tt and
       ss and at -40, 27 and 125 C (*altr_hdrsw_4: switch and bleeder sizing*). It was first drawn
       with provisional sizes and redrawn after that run. altr_dfxtp_wpms_1 was sized with the
       wpms_margin and wpms_function benches on its schematic in both templates before it was
       drawn (*altr_dfxtp_wpms_1: schematic sizing and write margin*). altr_srdfxtp_tgms_1 was
       run with the retention bench on its schematic in both templates before its drawn checks
       were run, and no size changed (*altr_srdfxtp_tgms_1: retention through a one-second
       sleep*). The rest is held by ``altrow:brief:retention-test``.
   * - R14
     - The spec rows at three temperatures, the stretch benches, two blocks and the arcs check add
       up to about 130 min on 2 cores.
     - low
     - The stretch benches run in ``set=corners`` only, CI does not characterise, and the budgets
       name 2 cores as well as 8. Each stage prints its time.
     - ``.ci/run`` prints the time of each stage, and no stretch bench is in ``set=ci``. The
       corners are held by ``altrow:brief:corners-ff-sf``.

One reviewer read the ``altrow:brief:*`` and ``altrow:miss:*`` rows as waivers and asked for them
to be dropped. This was not taken. Every part not built yet must stand in the printed list, and a
failing test case stays in as a listed miss. signoff reads neither kind of row, so the tests hold
the misses true: ``tests/conftest.py`` runs each listed test as an expected failure that must fail,
and a whole-suite run fails when a miss row names no test.

Second round and the first build
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - If SLEEP also turns off the TGMS slave's feedback, the bit floats on a few fF. The bleeder
       settles VVDD within 1 us, so a short hold scores Q near 100% while a sleep of one second
       loses the bit.
     - high
     - SLEEP forces only the port phases, and the slave's feedback stays enabled. The locked
       retention rows run at ``hold_s = 1``, and the hold also waits for the storage nodes to
       settle.
     - The retention_wpms bench holds for 1 s and until every storage node has settled, in both
       sign-off runs at commit e08c59e (every hold settled in its first second). With the WPMS
       slave keeper moved to the gated rail (fault ``keeper_on_gated_rail``) the hv slave at -40 C
       was still moving after 8 s, and that run printed no Q. The retention_tgms bench does the
       same, and at commit 153c513 every hold of altr_srdfxtp_tgms_1 settled in its first second.
       The fault ``tgms_feedback_removed`` is caught by ``spec:retention_tgms_q`` in both runs (T3
       below). CLK through a clock gate is held by ``altrow:brief:retention-test``.
   * - S2
     - A bench that writes 1 and keeps D at 1 hides a slave that drifts towards D. A bench that
       reads Q after a new CLK edge captures D afresh and scores 100% with nothing retained.
     - high
     - The benches run all four pairs of stored bit and held D, with D changed after the clock is
       gated, and read Q before the first CLK edge. The bank inverts its inputs before the sleep.
     - The retention_wpms bench runs the four pairs as four flops, changes D at 50 ns with CLK
       held low since 40 ns, and reads Q with no CLK edge after the wake:
       ``spec:retention_wpms_q`` in both sign-off runs at commit e08c59e (least 99.998%), and the
       fault ``keeper_on_gated_rail``, caught by that row in both. The retention_tgms bench does
       the same (``spec:retention_tgms_q``, least 99.999% at commit 153c513). The bank is held by
       ``altrow:brief:block-bank-hv``.
   * - S3
     - A clock gate on the switched rail powers up in an unknown state as SLEEP falls, and can
       clock the flops from a master written by unpowered inverters.
     - high
     - The clock gate and its enable are on KAPWR and hold CLK low until VVDD is back. The
       datasheets state this contract.
     - Nothing yet. Held by ``altrow:brief:retention-test`` (CLK is driven through a gate on
       KAPWR) and ``altrow:brief:view-datasheet``.
   * - S4
     - A WPMS master port left open in sleep draws about 10 uA from KAPWR through the keeper and
       the bleeder, while VVDD rises by only 1.2%, so the Q and collapse rows pass.
     - high
     - The locked rows ``retention_wpms_sleep`` and ``retention_tgms_sleep`` bound the flop's own
       KAPWR current at the end of the hold (500 nA), and ``bank_sleep`` bounds the bank's
       (5000 nA). The fault ``master_port_open`` must fail ``retention_wpms_sleep``.
     - ``spec:retention_wpms_sleep`` in both sign-off runs at commit e08c59e (at most 0.92 nA),
       beside a sum of the off devices' currents within 0.2% of the bench on the schematic
       (*altr_srdfxtp_wpms_1: retention through a one-second sleep*). ``master_port_open`` is caught
       by that row in hv (8.1 to 26.5 uA) and, since commit 4b49627, in src (up to 8.3 uA).
       ``spec:retention_tgms_sleep`` in both runs at commit 153c513 (at most 1.16 nA).
   * - S5
     - Rows that share a rail share an n-well. A kit tap in the flipped row joins KAPWR, through
       altr_tap_1, to VVDD.
     - high
     - No row whose n-well joins a KAPWR well holds a kit tap, and a well break comes before any
       region of kit taps.
     - Shown by a Magic extraction (*Second review, case 5: a shared n-well joins KAPWR to VVDD*,
       run with ``bash doc/case5/run.sh``). ``test_tap_ntap_is_on_kapwr_and_ptap_on_vgnd`` holds
       altr_tap_1's n-tap on KAPWR. The block flow refuses a kit tap in a row pair whose n-well
       is on KAPWR and names the row (``test_a_kit_tap_in_a_kapwr_well_is_refused_with_its_row``).
       The well break before kit taps is held by ``altrow:brief:block-src``.
   * - S6
     - Under the kit's full-width hvtp strip, lvtn.9 leaves 0.32 um for an lvt N finger in src,
       under the least width 0.42.
     - medium
     - hvtp only over hvt P devices and lvtn only over lvt N devices. Each implant region that
       reaches a horizontal cell edge is a full-width strip or keeps half its spacing from the
       edge.
     - In src a cell with a pfet_01v8 draws hvtp only over its hvt P devices, up to a full-width
       strip at the top edge, and lvtn only over its lvt N devices. The lvt N band is now 0.37 to
       0.79 and the hvtp band starts at 1.35, with hvt P fingers that fit at 1.53, so a least lvt
       N finger fits under hvtp (``test_src_holds_a_least_lvt_n_finger_under_hvtp``, no longer a
       listed miss; ``test_src_fingers_just_past_the_mixed_vt_bands``). The drc and abutment
       items of both WPMS flops in src pass in the sign-off run made on the sources of commit
       2dd4292.
   * - S7
     - The bleeder was typed by the gated-path rule and became lvt. It leaks more and is no gated
       logic.
     - low
     - A switch, the header and the bleeder alike, is pfet_01v8_hvt or nfet_01v8.
     - ``test_switch_and_keeper_types`` refuses an lvt bleeder and a standard-threshold header.
       The bleeder NBL is nfet_01v8 in ``cells/altr_hdrsw_4.py``.
   * - S8
     - The lock had no row for the WPMS write margin, and the plan's faults were not the
       specification's own four.
     - high
     - The locked row ``wpms_write_margin`` (least margin at least 20% of vdd) was added, and the
       fault list starts with the specification's four.
     - The wpms_margin bench meets the row in both sign-off runs on both WPMS cells (least 34.70%
       in src and 40.05% in hv at commit e08c59e). ``router_swaps_nets`` fails lvs in both runs.
       ``keeper_length_dropped`` is caught by the build's refusal and the W/L test, and escapes
       the margin row, which ``altr_hv:faults:keeper_length_dropped`` holds open (F5 below).
       ``tgms_feedback_removed`` is caught by ``spec:retention_tgms_q`` in both runs since commit
       153c513 (T3 below). ``kapwr_on_rail`` is held by ``altrow:brief:fault-kapwr_on_rail``.
   * - S9
     - On the schematic, a header of 16 fingers holds a 5% drop at 0.10 mA in src (hvt at ss,
       -40 C) and 0.36 mA in hv (ss, 125 C), not at the 0.5 mA first assumed per column.
     - high
     - The switch column pitch follows from these ratings, and the bank's ``bank_active_drop``
       row binds the result.
     - The ratings come from the hdrsw bench (*altr_hdrsw_4: switch and bleeder sizing*). In
       altr_central each switch carries at most 17.5 uA (src) and 40.2 uA (hv) as a bound from the
       densest cell's measured current (*Active VVDD current of the row cells*), and
       ``test_a_switch_past_its_rating_adds_a_column``. The schematic transient of section 9 is
       held by ``altrow:brief:study-switch``, the drop by ``retbank_hv:spec``.
   * - S10
     - A ``kapwr_on_rail`` patch that moves KAPWR in the template stops ``make``, and signoff
       counts a failed build as no catch.
     - medium
     - The patch joins a cell's KAPWR shapes to the VPWR rail in the layout step only, with the
       schematic unchanged, and must fail the cells' lvs.
     - ``faults:kapwr_on_rail``, caught by the cells' lvs in both sign-off runs at commit 1a63d36
       (altr_aobuf_2: "the ports KAPWR and VPWR are shorted"), with ``make`` still running.
   * - S11
     - Rows alternate, so with followpins alone each VVDD rail of a block of three or more rows
       is its own piece, and routed LVS fails against the database's one VVDD net.
     - high
     - VVDD and VGND straps on met4 or met5 tie every followpin, and a test checks that each
       supply is one piece in a block of three or more rows.
     - altr_central ties its rails with met4 straps, and its routed lvs matches in both sign-off
       runs at commit 1a63d36. ``test_the_routed_block_has_one_piece_of_each_supply`` (7 rows in
       src, 9 in hv) and ``test_a_second_vvdd_island_fails``.
   * - S12
     - The flop benches wire VPB straight to KAPWR, so a ``well_on_vvdd`` fault aimed at them
       simulates no tap and cannot be caught.
     - medium
     - The fault must fail the routed block's lvs and the bank's ``bank_sleep`` row.
     - ``faults:well_on_vvdd``, caught by the routed block's lvs in both sign-off runs at commit
       1a63d36 (every PMOS body on VVDD instead of KAPWR). The bank's ``bank_sleep`` row comes
       with the bank, held by ``retbank_hv:spec``.

The reference flip-flop
-----------------------

Drawing altr_dfxtp_wpms_1, the first sequential cell, with the generator's own placer and router
found six more.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - With the slave written from the master keeper (the topology that gates only I1 to I3), the
       slave node shares its charge with the master's high node through the open slave port at
       every rising edge, and the weak master keeper cannot restore it. Q never changes.
     - high
     - I3 and I4 read the master and write the slave. Every keeper only holds, and the keepers are
       all the weakest hv can draw. The retention flop will gate I1 to I5, not I1 to I3.
     - ``signoff sim ... wpms_function --schematic`` prints ``q_ok = 1`` at tt and ss, -40, 27
       and 125 C in both templates (*altr_dfxtp_wpms_1: schematic sizing and write margin*).
   * - F2
     - The wpms_margin bench holds the other latch's nodes with sources, so it passes a flop whose
       latches disturb each other (F1 passed it).
     - medium
     - The wpms_function bench clocks the cell and reads Q after every edge. No locked row uses
       it. The logic check will hold the function once Verilog and Liberty exist.
     - The runs above. ``altr_*:logic`` holds the check that will bind it.
   * - F3
     - The hv N band holds 0.77 um, so every nMOS of 0.42/0.15 in src folds into two hv fingers.
       The N-heavy flop came out 34.08 um wide in hv, and its middle lay past the latch-up reach
       of the taps on both sides (drc LU.2 and LU.3).
     - high
     - The flop's nMOS are 0.42/0.28 in src, one finger in hv. The hv cell is 24.48 um wide.
     - The drc item of altr_dfxtp_wpms_1 in the hv sign-off run.
   * - F4
     - The narrowest placement can spread nets so far that src's six met1 tracks do not hold them
       (with I1P two fingers wide, seven were needed), and a pin in the middle of the cell can be
       left without two free tracks.
     - medium
     - Of placements equal in width and breaks the placer keeps the least dense. The router tries
       the longest constraint chains first and then a bounded search. A pin takes whichever two
       tracks the route leaves free.
     - ``test_least_dense_of_equal_placements``, ``test_search_places_what_the_left_edge_orders_miss``,
       ``test_pin_access_takes_the_two_free_tracks_nearest_the_pad``, and the five drawn cells'
       lvs items.
   * - F5
     - ``keeper_length_dropped`` cannot fail ``spec:wpms_write_margin``. The build refuses a keeper
       off its W/L scale before any bench runs, and with the hv keepers twice as strong the margin
       is still 34.27% on the schematic.
     - low
     - None to the design, which is not weakened to catch a fault. The refusal and the W/L test
       are given as command faults.
     - The faults ``keeper_length_refused`` and ``keeper_length_wl_test`` in the hv sign-off run.
       The escape is held by ``altr_hv:faults:keeper_length_dropped``.
   * - F6
     - A dogleg between neighbouring tracks put two mcons 0.17 apart in one column (ct.2, 0.19),
       and their met1 pads 0.11 apart.
     - medium
     - Such a dogleg is drawn as one met1 bar with a single mcon, where the net has a terminal
       in that column.
     - The drc items of altr_dfxtp_wpms_1 in both sign-off runs.

The WPMS retention flip-flop
----------------------------

Drawing altr_srdfxtp_wpms_1 and its retention bench found eight more.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The source check typed a device by its whole channel-connected group. The write ports join
       the KAPWR keeper nodes to the VPWR writers, so I1 to I5 would have had to take the
       always-on types.
     - medium
     - A net takes the supply that the fewest P channels in series reach (both where they tie). A
       device is typed by its own supply terminals and those of the nets it joins, and falls back
       to its group where no P channel reaches. The ports are then always-on and the writers
       gated.
     - ``test_port_between_keeper_and_writer_takes_the_always_on_type``,
       ``test_the_nearer_pull_up_decides`` and ``test_pull_up_supplies_tie_and_none``.
   * - W2
     - With CKS = NOR(CKM, SLEEP), CKS goes high for one gate delay as SLEEP falls at the wake,
       before CKM rises, and opens the slave to writers still at 0 V. Found by reasoning, not
       simulated.
     - high
     - CKS = NOR(CKB, SLEEP) with CKB = !CLK, which stays 0 while CLK is low.
     - ``spec:retention_wpms_q`` in both sign-off runs at commit e08c59e. No run of the other
       variant was made.
   * - W3
     - The kit's ss model of pfet_01v8_hvt at W 0.42 and L 0.45 to 0.5 conducts 0.1 to 3.7 uA
       with its gate at its source, against 0.6 pA at the other corners and sizes. With keepers
       of 0.42/0.5 the src flop's sleep current at ss, 125 C was 1168 nA on the schematic.
     - high
     - The keeper PMOS of both WPMS flops are 0.47/0.55. The leak had also pulled the
       reference flop's ss write margins down (29.85% at ss, 125 C in src, now 37.76%).
     - ``spec:retention_wpms_sleep`` (0.25 nA at ss, 125 C in src) and ``spec:wpms_write_margin``
       in the sign-off runs at commit e08c59e.
   * - W4
     - Two nets' met1 via pads side by side on one track in neighbouring columns were 0.11 apart
       (m1.2, 0.14). The router had only kept nets out of the same column.
     - high
     - The channel lists its close columns (neighbours nearer than a pad and m1.2), and no two
       nets' pieces may end and start across one on the same track.
     - ``test_close_columns_keep_two_nets_off_one_track``,
       ``test_close_columns_just_past_met1_spacing``, the random channels, and the drc items of
       the flop in both sign-off runs.
   * - W5
     - In src, pin D of the flop has one met1 landing where the template asks for two: its
       second free track lies beside another net's via pad in the neighbouring contact column.
       Keeping that point for D leaves the six-track channel no route.
     - medium
     - The compactor draws each pin's two landings and keeps m1.2 from them to every other
       net's met1, which moved that via pad clear.
     - ``test_every_signal_pin_has_two_access_points[src-altr_srdfxtp_wpms_1]``, no longer a
       listed miss since commit 2dd4292. OpenROAD finds six access points for D on its li1 strip,
       four on met1 tracks (``block/met2_cost.py``, *Routing a full src channel*).
   * - W6
     - The fault ``master_port_open`` does not route in src. Every variant of the patch tried
       leaves the channel one track short, so the build stops and the fault is no catch.
     - medium
     - Up to 12 placements of the least width and breaks were not enough. The router's levers
       of L1 to L4 below make it route, as wide as the unpatched cell.
     - The fault ``master_port_open`` in the src sign-off run, caught by
       ``spec:retention_wpms_sleep`` since commit 4b49627.
   * - W7
     - Over a 1 s hold with 5 ms steps the trapezoidal rule rang from point to point (a flop's
       KAPWR current swung between +7.8 and -7.8 uA), and a measure's result kept six digits,
       which put the wake 60 ns early.
     - high
     - The bench uses Gear integration and finds its crossings by walking the time points.
     - The sum of the off devices' currents (0.886 nA against the bench's 0.885 nA, hv, tt,
       125 C, schematic), and ``tests/test_retention_bench.py``, which runs the deck's control
       section on made-up waveforms: crossings against a hand calculation, the least Q and the
       greatest current in both orders, the settling bound and the 95% read just past each limit,
       and a missing or garbled ``hold_s``.
   * - W8
     - With the reference flop's keeper PMOS at L 0.55, a keeper gate one site from a contact
       shared with a wider device put its poly end 0.067 from that device's diffusion (poly.4,
       0.075) in src. Column spacing had counted only the gate's own contact.
     - high
     - A gate column also keeps l / 2 + poly.4 + the diffusion's half width round a contact from
       a neighbouring contact column where the device across it is wider.
     - ``test_gate_keeps_poly4_from_a_wider_neighbours_diffusion`` (both orders, just within
       and just past one site), and the drc item of altr_dfxtp_wpms_1 in the src sign-off run at
       commit e08c59e.

Building the compactor
----------------------

Compacting the six drawn cells in both templates showed more. Each case is mended in commit
2dd4292 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - difftap.3 is one row for diffusion to diffusion, tap to tap and diffusion to tap, written
       with the layers diff and tap. Read as a rule between two layers it held only diffusion to
       tap, and two diffusions of altr_srdfxtp_wpms_1 in src came out 0.26 apart (drc), as did
       the diffusions of two src cells side by side (abutment).
     - high
     - A spacing row may say ``within = true``: it then holds within each of its layers too.
     - ``test_neighbour_strip_keeps_diff_off_the_sides[difftap.3]``,
       ``test_two_diff_shapes_keep_difftap3``, and the drc and abutment items in src.
   * - C2
     - In hv a diffusion compacted to half of hvdifftap.15a (0.15) from the side stood 0.305 from
       altr_tap_1's p+ tap beside it, under hvdifftap.15b (0.37), which Magic checks.
     - high
     - hv's neighbour keeps diffusion 0.215 from a side, and altr_tap_1's tap is a neighbour
       strip of its own in both templates.
     - The drc items (each cell between taps) and the abutment item in hv.
   * - C3
     - hvntm round a diffusion near a side crossed the side, and met a neighbour's hvntm that
       stood further in at under hvntm.2 (0.70). The loose cells never came that close.
     - high
     - hvntm is a neighbour strip 0.35 from each side (half of hvntm.2), and each device's own
       hvntm box is in the graph.
     - The abutment item in hv.
   * - C4
     - With one diffusion shape per device, poly.4 saw the side of a narrower device's diffusion
       across a shared contact, which lies inside the wider device's diffusion and is no edge.
       That only cost width.
     - low
     - A shape's side that lies inside another shape of its layer, over the height the rule
       reaches, is not constrained.
     - ``test_inner_edge_of_a_merged_diffusion_keeps_no_spacing`` (just inside and just out).
   * - C5
     - Pins on li1 tracks cost up to a site each where a pin column is on the longest path: five
       of twelve cell views are within one site of their bound, against a target of 90%.
     - medium
     - None yet. The kit reaches a track with a wider li1 pin from an off-track gate; our pin
       strips are 0.17 wide.
     - ``altrow:brief:compactor-target`` (the measured share and each miss) and *Compaction
       table*.

Routing a full src channel
--------------------------

Giving the src channel room for a seventh net found five more.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The placer took the least width first and looked at density only between placements of
       equal width. Every placement of the master_port_open cell it kept needed all six tracks,
       and the router found no legal assignment in any of them.
     - medium
     - A second search for the least density runs beside the one for width. The layout routes
       the placements in the order of the need the router will have (density with KAPWR, or the
       longest vertical constraint chain), then width. altr_dfxtp_wpms_1 comes out one site wider
       in both templates.
     - ``test_the_lesser_need_is_routed_first_whichever_comes_first`` and
       ``test_of_equal_need_the_narrower_is_routed_first`` (both orders), and *Channel table*.
   * - L2
     - li1 is free only above short P straps. In the master_port_open cell one li1 bar fitted (for
       KAPWR), and no signal net had two top terminals with free columns between them.
     - low
     - None. Bars are kept as the first lever after met1, where they cost nothing. A via on the
       top track reaches the bar's level, so no other net ends there under a bar.
     - ``test_seven_nets_route_in_six_tracks_with_an_li1_bar``, the strap li.3 under the bar
       and one grid nearer, and ``test_no_other_net_ends_on_the_top_track_under_a_bar``.
   * - L3
     - A met2 piece's via stack on the met2 level (y 1.15) put a met1 pad over tracks 0.85 and
       1.19 at both ends, so no piece could end in the dense part of the channel and the cell
       still did not route.
     - medium
     - The stacks stand on the nearest met1 track (1.19), and the router treats each as a via of
       the piece's net.
     - ``test_no_other_net_passes_a_met2_stack_on_its_track`` and the drc, lvs, pex and lef items
       of the patched cell in a ``--only drawn`` run (*Routing a full src channel*).
   * - L4
     - With KAPWR's pin in the column nearest the middle, the 0.29 clearance kept the met2 level
       off the densest columns of the retention flop.
     - medium
     - Where the template has a met2 level, KAPWR's pin is tried at each of its columns in turn.
     - The master_port_open build in src (its pin moves from column 20 to column 8).
   * - L5
     - Compaction moves columns closer, so a met2 piece drawn 0.29 from a pin column on the loose
       grid could end nearer.
     - medium
     - The compactor sees a met2 sliver at each pin column and keeps m2.2 from it, and a final
       check refuses a cell whose piece comes within 0.29.
     - ``test_a_met2_piece_029_from_a_pin_column_is_kept_and_028_refused`` (both sides) and
       ``test_met2_columns_keep_the_clearance_and_the_via_pad``.

The TGMS retention flip-flop
----------------------------

Drawing altr_srdfxtp_tgms_1, its retention bench and its planted fault found five more. The runs
named below are the two sign-off runs at commit 153c513 (*altr_srdfxtp_tgms_1: retention through
a one-second sleep*).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Both clock phases of the TGMS flop cross both latches. Every placement of
       altr_srdfxtp_tgms_1 that the two placement searches keep needs a seventh met1 track in src,
       and none routes in six, with or without li1 bars and met2 pieces.
     - medium
     - The source gives its column order (master, clock generator, slave, output), which routes
       in six tracks with met1 alone. The cell is 42 sites in src and 40 in hv. The placer's own
       weakness is not mended.
     - The drc, lvs, pex, lef, original and abutment items of altr_srdfxtp_tgms_1 in both runs,
       and the listed miss ``test_the_placer_alone_routes_the_tgms_flop_in_src``.
   * - T2
     - The plan has SLEEP force both port phases off. In the TGMS flop a master phase of its own
       would add two clock nets along the master, where src has no track for them, and would
       protect nothing, because every node the master's gate joins is on VPWR.
     - low
     - SLEEP forces only the slave's phase, CKS = NOR(CKB, SLEEP), and both gates take CKS and
       CKSB. The slave's feedback stays on in sleep.
     - ``spec:retention_tgms_sleep`` (at most 0.31 nA in src and 1.16 nA in hv) and
       ``spec:retention_tgms_q`` (least 99.999%) in both runs.
   * - T3
     - The fault tgms_feedback_removed does not build as a bare removal. S1 is then pulled up
       only through the slave's gate from VPWR, so the source check refuses the gate's always-on
       types, and the source's column order names the removed devices.
     - medium
     - The patch also gives the gate the gated types and drops the order. The gate's types were
       checked not to make the catch: with the patched src schematic edited back to the
       always-on types in a copy, the retention bench still gave a Q margin under 0.001% in all
       six runs. In hv both kinds map to the same devices.
     - ``faults:tgms_feedback_removed``, caught by ``spec:retention_tgms_q`` in both runs
       (Q margin near 0% in most runs, no figure where the storage nodes were still moving after 8 s).
   * - T4
     - A second retention deck written out in full would repeat the first one's 230 lines, and a
       fix to one would miss the other.
     - low
     - Both retention decks are written by ``benches/retention.py`` from one template, which
       differs only in the cell and the storage nodes watched.
     - ``test_each_committed_bench_is_what_its_generator_writes`` and the bench's own tests, run
       on both decks.
   * - T5
     - A storage node missing from the netlist leaves the settling check reading the previous
       node's values, and the other figures are still printed.
     - low
     - None in the deck. ngspice reports the missing vector as an error, and signoff voids any
       run with an ngspice error.
     - ``test_a_missing_storage_node_is_an_error`` (both decks).

Building the WPMS flops, and a reading of the changed plan
----------------------------------------------------------

The plan's review gained S13 to S24 from building the two WPMS flops and from a reading of the
changed plan. Where a row found while building here (F, W, L) is the same finding, both are named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S13
     - A slave written through its port by the master's keeper loses the master: with only I1 to
       I3 gated, a transient at tt flipped the master at every rising edge in both templates.
     - high
     - The slave is written by gated stages from both sides, I3 and I4, and the retention flop
       gates I1 to I5. A functional bench stands beside the DC margin.
     - F1 and F2. ``signoff sim ... wpms_function --schematic`` (``q_ok = 1``), and signoff's logic
       check of altr_dfxtp_wpms_1 and altr_srdfxtp_wpms_1 in both templates since commit 5e274a1.
   * - S14
     - A slave phase made as NOR(CKM, SLEEP) goes high for a gate delay as SLEEP falls with CLK
       low, before CKM rises, and opens the slave to writers still at 0 V. Found by reasoning.
     - high
     - The slave phase is NOR(!CLK, SLEEP), which stays low while CLK is low.
     - W2, and one recorded run of the variant, not a gate: the patch
       ``tests/cases/s14_slave_phase_from_master.patch`` on a copy at commit 4965bda, ``signoff
       sim ... retention_wpms --schematic`` at tt and ss, -40, 27 and 125 C in both templates,
       with the decks run again at 5 ps steps over the wake. No bit is lost: every Q margin equals
       the built cell's within 0.002%. The pulse comes, but peaks at only 29 to 42% of vdd for 73
       to 193 ps, because VVDD recovers within 0.2 ns, as fast as the clock generator switches, so
       the writers are no longer at 0 V. It moves a slave node by at most 18 mV more than the
       built cell in src and 178 mV more in hv (tt, 125 C: 255 mV, 7.7% of vdd, against 76 mV).
       A heavier VVDD load, which would recover after the pulse, was not run.
   * - S15
     - "The channel reaches KAPWR" forced every writer behind a port onto the always-on types.
     - medium
     - A device takes the supply of its nets' nearest pull-up, and a port between KAPWR and VPWR
       nodes is of an always-on type.
     - W1: ``test_port_between_keeper_and_writer_takes_the_always_on_type``,
       ``test_the_nearer_pull_up_decides`` and ``test_pull_up_supplies_tie_and_none``.
   * - S16
     - A keeper size sat in a leaking model bin: pfet_01v8_hvt 0.42/0.5 at ss conducts 1.3 uA at
       125 C with its gate at its source, and the first sleep current read 1168 nA.
     - high
     - Keepers are 0.47/0.55, and a new size is checked at every corner before it is drawn.
     - W3: ``spec:retention_wpms_sleep`` and ``spec:wpms_write_margin`` in both sign-off runs.
   * - S17
     - An hv cell past about 29 um fails latch-up in its middle: the flop at 30.24 um failed LU.2
       and LU.3.
     - high
     - Such a cell holds its own tap pair near its middle. Today every drawn cell is narrower
       (the widest, hv altr_srdfxtp_wpms_1, is 23.52 um; F3 made the hv flops narrow).
     - F3, and the drc items of every hv cell. The tap pair is not built: the listed miss
       ``test_a_wide_hv_cell_holds_its_own_tap_pair`` (a 41.28 um case) holds it.
   * - S18
     - src has six met1 trunks and no slack: the planted master_port_open cell needed a seventh
       track, and the TGMS flops carry both clock phases through both latches.
     - medium
     - Placement for the least density, then the router's levers in order (li1 bars, met2
       pieces). The source may give its column order.
     - F4, W6, L1 to L5 and T1. ``master_port_open`` is caught in src since commit 4b49627; the
       placer's own order for the TGMS flop stays the listed miss
       ``test_the_placer_alone_routes_the_tgms_flop_in_src``.
   * - S19
     - ``keeper_length_dropped`` cannot fail the write margin: with every hv keeper at L 0.5 the
       least margin is still 34.3%.
     - low
     - The fault is caught by the build's W/L refusal and the W/L test, and the design is not
       weakened to let it show.
     - F5: the faults ``keeper_length_refused`` and ``keeper_length_wl_test``; the escape is the
       pending row ``altr_hv:faults:keeper_length_dropped``.
   * - S20
     - A wide hv cell's own tap pair fails its LVS: taps are wires to signoff, so extraction joins
       VPB to KAPWR and VNB to VGND while the CDL keeps four ports apart.
     - medium
     - The source declares the joins and the CDL writes them, with a test that both agree.
     - Not built, with S17's tap pair: the listed miss
       ``test_a_wide_hv_cell_holds_its_own_tap_pair``.
   * - S21
     - A met2 piece in the src channel takes pin access away: a gate pin's via1 landing at 1.19
       overlaps the only met2 track (1.15) and one at 0.85 sits 0.10 from it.
     - medium
     - The piece keeps 0.29 um in x from every signal pin's column and from KAPWR's pin, or the
       lever has failed for the cell.
     - L4 and L5: the build's met2 clearance check (``met2_clearance_errors``) and its tests in
       ``tests/test_levers.py``.
   * - S22
     - The WPMS retention flop's master holds a second state: SLEEP rises, CLK rises in the
       sleep, SLEEP falls with CLK high, and the slave takes the master's old D, which a
       one-state model cannot say.
     - medium
     - A statetable of the master where the readers take it clean, else ``legal =
       "!(CLK & SLEEP)"``.
     - The legal, declared in both configurations since commit 5e274a1; signoff's logic check of
       altr_srdfxtp_wpms_1 passes under it in both templates. No statetable was tried.
   * - S23
     - SLEEP constraints that nothing can disturb fail arcs: SLEEP rising near CLK falling only
       closes ports.
     - medium
     - State only SLEEP rising against CLK rising, and SLEEP falling only where arcs can disturb
       the cell.
     - Not stated (K7): the listed misses ``test_the_wpms_retention_flop_states_sleep_against_clk``
       in both templates.
   * - S24
     - A strap's via stack on a rail breaks met2.2 to the KAPWR pin, whose top sat 0.08 um (src)
       and 0.13 um (hv) below the rail's edge.
     - high
     - The pin keeps 0.14 from the rail's edge, so a stack may land over any cell.
     - S26 below: every pin's top keeps m2.2 from a rail-wide stack since commit 73b41cc, and
       altr_central's routed drc is clean in both templates.

Third review and the repairs before the first block
---------------------------------------------------

Running the cells in real use (a routed block, a plain GDS merge, a mutated source) and a reading of
the changed plan found S25 to S36. S25 to S27 are mended in commit 73b41cc. The sign-off runs named
below are the two set=ci runs at that commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S25
     - Every built GDS had a 5 nm database unit. KLayout's plain read of the kit's hd GDS and then
       a built cell sets the layout to 5 nm and draws sky130_fd_sc_hd__nand2_1 five times its size
       (8.8 by 16.0 um, not 1.76 by 3.2). In the other order our cell shrinks five times. A block
       flow that merges GDS this way writes a broken layout with no warning.
     - medium
     - GDS is written in the kit's units, 1 um user unit and 1 nm database unit, with every
       coordinate still on the 5 nm grid.
     - ``test_every_built_gds_reads_back_in_the_kits_units`` and
       ``test_a_plain_merge_with_the_kit_keeps_both_sizes`` (both orders, both templates). Every
       drawn cell passes drc, lvs and pex from the 1 nm GDS in both sign-off runs.
   * - S26
     - S24 measured. A src block with altr_tap_1 as its tap and the stock sky130hd power grid gave
       34 Magic met2.2 errors, each 0.135 um between the tap's KAPWR met2 and the met2 of a met4
       strap's via stack on the VPWR rail. The router reported none.
     - high
     - Every met2 of a cell keeps m2.2 (0.14) from a stack whose met2 is as tall as the rail
       (``rails.stack_met2``), at any x, and the build refuses a cell that does not. The KAPWR
       pin's top moves to 2.34 in src (from 2.40, with the via pad at 2.37) and 3.69 in hv (from
       3.70). In src the pin is 0.32 wide so that it encloses its via1 by m2.5 across and needs
       only m2.4 above it. The via's met2 is the pin itself. met2 keeps half of m2.2 from a
       cell's side. Cell widths are unchanged.
     - ``test_a_rail_stack_at_every_x_keeps_m2_2_from_every_cell`` (a stack stepped by 5 nm along
       both rails of every cell, measured corner to corner), ``test_a_stack_0_005_nearer_is_refused_with_the_cell_named``
       and ``test_a_kapwr_pin_0_005_nearer_the_rail_is_refused``. altr_central's met4 straps land
       via stacks on the rails over the cells, and its routed drc is clean in both templates at
       commit 1a63d36.
   * - S27
     - altr_srdfxtp_tgms_1 with FMN1's gate moved from M2 to FMX, built and judged by signoff's drc,
       gave nwell.2a (KLayout and Magic) and hvi.5 (Magic) at its right side.
     - low
     - None in the generator, whose n-well was whole. The case builds 41 sites wide in src, one
       fewer than the flop, and the committed LEF still gave 42. Signoff places a cell's neighbours
       in its drc and abutment arrays by the committed LEF, so the right-hand tap stood one site
       off and its n-well 0.08 um from the cell's. With the LEF renewed (``make lef``) the case is
       clean. The README now says so.
     - ``test_the_n_well_spans_the_cell_whatever_its_rows`` on the case and on an inverter whose P
       row ends short of its N row, in both templates. Signoff's drc, abutment and lvs on the case,
       put in the flop's place in a copy at commit 73b41cc with its LEF renewed, were clean in both
       templates.
   * - S28
     - The placer's own orders cannot route the TGMS flop in src. Every placement the two
       searches keep needs seven met1 tracks, and the source's given order routes in six.
     - medium
     - The source's order is an input of the cell and is kept. The placer's weakness stays listed.
     - T1 above, and the listed miss ``test_the_placer_alone_routes_the_tgms_flop_in_src``.
   * - S29
     - Pins on tracks and the compactor's target conflict, and the bound is twice the kit's. 5 of
       14 cells are within one site of their bound, every miss held by a 0.17 um pin strip on a
       track, and li.3 binds most longest paths through 0.33 um contact straps.
     - medium
     - Pins drawn as the kit draws them, and contact straps one contact wide with li.5 at the ends.
     - Not built. Held by ``altrow:brief:compactor-target``.
   * - S30
     - The TGMS flop wakes with the new D if CLK is high as SLEEP falls. Extracted, ss, 125 C, with
       D flipped in the sleep, CLK held low keeps both bits, while CLK held high lets the slave
       take the master's new D at the wake.
     - high
     - The sleep contract holds CLK low until VVDD is back. Liberty and the datasheet state it.
     - The retention benches hold CLK low from before the sleep to the read. The TGMS flop's
       Liberty and Verilog make SLEEP falling with CLK high a capture (clocked_on CLK&!SLEEP), so
       a timing tool sees the edge; signoff's logic check holds it against the transistors in
       both templates. The datasheet is held by ``altrow:brief:view-datasheet``.
   * - S31
     - The TGMS flop's hold is large and its setup negative. Extracted, tt, 27 C, D changed 0.29 ns
       after CLK rises is still captured for Q rising. A setup search from zero reports nonsense,
       and ngspice aborted at one exact gap and gave a false 25 ps.
     - medium
     - The characteriser's search spans negative values, and an aborted point is rerun once at a
       moved gap.
     - ``make lib``: the src TGMS flop's setup of D rising is -0.29 ns at tt at the table's
       middle (*Liberty and Verilog of the central cells*), and signoff's arcs finds the cell
       working at each setup and hold and disturbed 30% short of it.
   * - S32
     - A met1 pad with m1.5 along the column does not fit src's met1 pitch. The pad is 0.29 tall
       and sits 0.125 from a trunk on the next track (m1.2 is 0.14).
     - medium
     - Met1 pads keep m1.5 along the trunk, as the kit's L1M1_PR does, and only the li1 straps
       narrow. The drawn cells already keep m1.5 in x.
     - The density work, held by ``altrow:brief:compactor-target``.
   * - S33
     - A pin's reach drawn after the longest path can break li.3. A src pin at x 0.47 reaching
       track 0.69 ends 0.15 from its neighbour's poly pad.
     - medium
     - Pin reaches join the graph as fixed shapes and the cell is compacted again, a bounded number
       of times. A reach that breaks a rule both ways goes back on its track and is listed.
     - The density work, held by ``altrow:brief:compactor-target``. Today every pin stands on its
       track, so no reach is drawn after the longest path.
   * - S34
     - ``altr_*:routed`` are whole-check pending rows, so a drc or lvs failure of the first block
       would leave SIGNOFF OPEN and CI green.
     - medium
     - Once the first block lands, the rows narrow to ``routed:uses/CELL`` for cells not drawn yet.
     - Done at commit 1a63d36: the rows are ``altr_*:routed:CELL`` for the five cells not drawn
       yet, so a drc or lvs failure of altr_central fails CI.
   * - S35
     - The TGMS flop was modelled with the WPMS flop's hidden master. Both TGMS ports take
       CKS = CLK & !SLEEP, so with CLK 1, D 0, Q 0, SLEEP rising, D to 1 and SLEEP falling the
       transistors give Q = 1 while the master-state model gives 0.
     - high
     - The TGMS flop is modelled as a flop clocked on CLK & !SLEEP, with D setup and hold to that
       edge. The master-state model is the WPMS flop's only.
     - The TGMS Liberty and Verilog say clocked_on CLK&!SLEEP, and signoff's logic check passes
       on the cell in both templates.
   * - S36
     - No KAPWR pin holds an M2M3_PR via, whose met2 is 0.28 by 0.37. The pins were 0.26 wide.
     - medium
     - The pin is 0.32 wide in src and 0.28 in hv, and at least 0.98 tall.
     - ``test_every_kapwr_pin_holds_an_m2m3_via``, and in altr_central every KAPWR pin holds its
       via (38 in src, 46 in hv; ``test_every_kapwr_pin_of_the_routed_block_has_its_via``).

The first block
---------------

Building altr_central in both templates found five more. The runs named are ``make block`` and
the two sign-off runs at commit 1a63d36 (*altr_central: the first block*).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A switch column in the middle of a 35 um src row left row pieces of about 14.5 um on each
       side, narrower than every flop (16.56 to 21.16 um). Detailed placement failed on 7 of 11
       cells.
     - medium
     - Rows are cut into tap segments of 63 sites (src) or 60 (hv), each at least as wide as the
       widest cell; a switch stands beside the first tap of its column. The generator refuses a
       template whose segment holds neither the widest cell nor the switch.
     - Detailed placement and check_placement pass in both blocks, and
       ``test_each_row_has_its_switch_and_taps_and_at_least_three_rows``.
   * - B2
     - tapcell with altr_tap_1 and a 14 um distance places taps in a checkerboard. On a 35 um src
       row the even rows were left in pieces of 13.8 and 20.7 um, too narrow for
       altr_srdfxtp_wpms_1.
     - low
     - The flow places the tap columns itself, at most 29 um apart, so every point of a row is
       within the kit's 15 um of a tap.
     - The taps of both blocks (21 in src, 27 in hv). Signoff's early tap check is not run on the
       block.
   * - B3
     - KLayout's LEF/DEF reader reads a truncated or garbled DEF, or one with no DESIGN, without an
       error, and reports an unknown layer or via only as a warning. A block GDS could then lose
       shapes silently.
     - medium
     - ``block/def2gds.py`` checks that the DEF and every LEF are whole, and treats each of
       KLayout's warnings as an error. A layer the rule table cannot map stops it.
     - ``tests/test_def2gds.py`` (a truncated DEF, a bad number, an unknown via, no DESIGN, a LEF
       cut off, an unmapped layer).
   * - B4
     - The header's sizing assumed 0.5 mA for one row between two columns 40 sites apart, and the
       hv rail's width 0.4 mA. Measured, 40 sites of the densest cell draw about 4.7 uA in src and
       11.7 uA in hv, 40 to 100 times less.
     - low
     - The assumption errs on the safe side, so no size changes. The block's switch pitch and the
       hv rail's reasoning now use the measured currents.
     - *Active VVDD current of the row cells* (the active_current bench, runs 2 to 5 at commit
       cdc9976, with a second method within 0.4%).
   * - B5
     - The project's ignore list hides every ``*.def``, so the DEF test inputs in
       ``tests/cases/block/`` would not be committed and the tests would fail on a clean clone.
     - low
     - The ignore list keeps ``tests/cases/block/*.def``.
     - The clean-clone CI run at commit 1a63d36.
   * - B6
     - The switch's reach counts average current only. In src a row of altr_srdfxtp_wpms_1 written
       together on one switch fails to capture.
     - high
     - None yet; *altr_central: the first block* withdraws the reach for such rows.
     - Open: ``altrow:brief:study-switch``.

The characteriser
-----------------

Characterising the seven drawn cells and running signoff's models checks on them found seven
more. The runs named are ``make lib`` and ``signoff run ... --only logic,liberty,arcs``
(*Liberty and Verilog of the central cells*).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - A flop's leakage read from the last nanosecond of a 20 ns transient came out from -885 to
       6644 pW against signoff's 111 to 500 pW. The trapezoidal rule rang, the supply current
       swinging by ±0.4 uA from one point to the next, and internal nodes were still moving.
     - medium
     - Each state is set in a few nanoseconds and held for 100 us with Gear integration.
     - Signoff's arcs leakage items in both templates. ``ngspice -b benches/characterise_hand_flop.sp``
       (an ``op`` of each state) agrees with the Liberty to six digits (*Characteriser checks*).
   * - K2
     - The clock pin's energy of altr_dfxtp_wpms_1 came out at 72 fJ against signoff's 38 fJ,
       because Q started from the operating point and the measured CLK edge sometimes flipped it.
     - medium
     - A first CLK pulse sets Q low, and the second pulse is measured.
     - Signoff's arcs energy items of every flop.
   * - K3
     - A time step tied to a run's length gave runs with 2.5 ns ramps a 2.5 ns step, and the
       setup searches of altr_srdfxtp_wpms_1 and altr_srdfxtp_tgms_1 found no passing end.
     - low
     - The step is a fifth of the shortest ramp, at most 10 ps, whatever the run's length. The
       search's own check of its ends stopped the run with the group named.
     - ``test_a_bisection_with_wrong_ends_fails``.
   * - K4
     - In hv, ngspice 45 ended some flop runs at their stop time with "Timestep too small" from a
       last step of 1e-23 s, with a 10 ps maximum step; 9 ps and 12 ps both ran.
     - low
     - A run that ends so is run once more with a maximum step 10% smaller. A second failure
       fails the group.
     - The hv flops' tables in ``make lib``.
   * - K5
     - Signoff lets a bench stand in for a cell with no logic only if the bench has a binding
       row in the same configuration. The plan's hdrsw bench is recorded, and only the bank's
       rows would bind it.
     - medium
     - The retention bench stands in for altr_hdrsw_4. Its VVDD is driven only through the
       header, and its rows bind the collapse in sleep and the wake.
     - Signoff's logic and arcs items of altr_hdrsw_4 in both templates.
   * - K6
     - altr_aobuf_2's pins were related to VPWR, though every device of it is on KAPWR.
     - medium
     - Each pin's related power comes from the cell's source: an output's pull-up supply, an
       input's from the stages it drives, KAPWR where any of them is on KAPWR.
     - ``test_each_pin_belongs_to_the_supply_of_its_stage``.
   * - K7
     - The WPMS retention flop's Liberty states no SLEEP constraint against CLK, where S23 asks
       for SLEEP rising against CLK rising. Signoff's liberty check does not ask for it, because
       the cell declares ``legal = "!(CLK & SLEEP)"``.
     - medium
     - None yet. The sleep contract keeps CLK low while SLEEP changes, and the datasheet must
       state it.
     - Open, named in issue 16's closing note; the datasheet is held by
       ``altrow:brief:view-datasheet``.
   * - K8
     - altr_hdrsw_4's SLEEP-state leakage was NBL's on-current from a VPWR held at vdd (509418 nW
       in hv tt), a state no block holds.
     - medium
     - That state leaves VPWR undriven, with 1 pF on it.
     - ``test_the_header_asleep_leaks_as_its_liberty_says``.
   * - K9
     - Setup and hold stopped at a 4.7 ps bracket; clock-to-Q captures set D a quarter period
       ahead, inside the setup's push-out at the fastest point.
     - low
     - Searched to under 1 ps; D set 5 ns ahead.
     - ``test_a_constraint_lies_within_the_rule_of_the_least_that_passes``,
       ``test_clock_to_q_with_d_well_clear_of_the_setup``.

Density
-------

Drawing the contacts and pins as the kit draws them, and re-running every check on the narrower
cells, found seven more. The runs named are the two sign-off runs of the cells
(``signoff run signoff/altr_src.toml -D set=ci`` and the same for hv) and ``make block`` at
bc2d506 and after.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With straps one contact wide, low-Vt and other gates came closer along a diffusion than
       the Magic deck's lvtn.3b (0.415) in src altr_dfxtp_wpms_1 and altr_srdfxtp_wpms_1 (drc);
       the compactor did not keep the rule.
     - high
     - The rule table holds lvtn.3b as lvtn to a gate that is not low-Vt, 0.235, which with
       lvtn.4b is the deck's 0.415, and src's compactor keeps it.
     - The drc items of both cells in src.
   * - D2
     - An hv cell's own diffusion could stand 0.085 from its side (hvdifftap.15a less the 0.215
       it takes of its neighbour), so altr_hdrsw_4 beside itself broke diff/tap.15a (abutment).
       Before, the rounding of pins onto tracks had hidden it.
     - high
     - A cell keeps each strip's layer the strip's distance from both its sides.
     - ``test_a_cell_keeps_a_strip_layer_the_strips_distance_from_its_sides``, the abutment
       items in hv.
   * - D3
     - A pin's reach strip 0.09 from its column beside a 0.17 bar left a notch under li.3 in its
       own net's li1 (drc in src altr_hdrsw_4 and altr_dfxtp_wpms_1, and in hv altr_aobuf_2 and
       altr_srdfxtp_tgms_1, in a first build).
     - high
     - A strip nearer the column than li.3 past its width is one shape with its bar, and a reach
       keeps li.3 from its own net's li1 that it does not touch.
     - ``test_a_strip_nearer_than_li3_is_drawn_as_one_shape_with_its_bar``, the drc items.
   * - D4
     - The routed src block broke ct.1_b: the router dropped a via on altr_srdfxtp_wpms_1's SLEEP
       at a track crossing 0.16 from the pin's own mcon, which no view showed it.
     - high
     - An access point keeps ct.2 from every mcon of the cell or is one of them; a pin's access
       tracks avoid those beside its own vias; every mcon is in the LEF's OBS.
     - ``test_an_access_point_keeps_ct2_from_the_cells_own_cuts``,
       ``test_nearest_two_puts_a_track_beside_an_own_via_last``, the routed items.
   * - D5
     - With narrower cells the hv altr_central floorplan counted rows by area only, and nine
       flops of 18 to 22 um did not fit its six segments whole (DPL-0036).
     - medium
     - The floorplan adds rows until the cells fit the segments whole, widest first.
     - ``test_packs_just_past_a_segments_room``, ``make block``.
   * - D6
     - With the new access refusal the planted router_swaps_nets fault made the build fail on a
       pin's access, which signoff counts as no catch; the true cause, a gate pad under the
       other net's li1, was not named.
     - medium
     - The build refuses two nets' metal that meet (``layout.short_errors``); router_swaps_nets
       is a command fault of ``make build`` that must say "(short)", and kapwr_on_rail, which
       the same check now refuses, one that must say "nets KAPWR and VPWR meet". The plan's
       fault table names lvs for both; the cells no longer reach lvs with either, and lvs stays
       the catch of a wrong joint drawn under one net's name.
     - ``test_short_errors_just_past_touching``, the router_swaps_nets and kapwr_on_rail faults.
   * - D7
     - A narrow strap with li.5 at its ends reaches 0.08 nearer the channel, and its supply
       straps then faced the poly pads under li.3: src altr_hdrsw_4 grew from 12 to 14 sites in
       a first build.
     - low
     - A contact row keeps its strap li.3 clear of the poly contacts' li1 where its diffusion
       holds a contact there. Some wide fingers lose a contact to it; the extracted netlists
       and the Liberty made after it carry that.
     - ``test_a_contact_row_keeps_its_strap_in_the_room_given``.

The other five cells
--------------------

Drawing altr_dfxtp_tgms_1, altr_inv_1, altr_inv_4, altr_buf_2 and altr_conb_1 in both templates
and characterising them found five more. The runs named are the two sign-off runs of the cells at
88e7098 and ``make lib`` on those sources.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - altr_conb_1's outputs each sit on one row only (HI on P1's drain, LO on N1's), so the
       build refused them as outputs on no column joined through the channel.
     - high
     - An output with no such column has its pin at a gate it drives, drawn as an input's.
     - The drc, lvs and lef items of altr_conb_1 in both templates.
   * - E2
     - altr_dfxtp_tgms_1 in src: every placement that the placer's search keeps (seven) fails to
       route in six met1 tracks, and altr_srdfxtp_tgms_1's order without its SLEEP devices
       leaves the P and N rows a column apart after the master.
     - high
     - The source gives an order: the same one with the CKSB-to-CKS inverter moved into the
       master. The placer's own search stays as it is.
     - The drc, lvs and abutment items of altr_dfxtp_tgms_1 in src.
   * - E3
     - The characteriser measured positive unate arcs only: an inverter's tables would have
       swapped its rise and fall.
     - high
     - A buffer model whose expression is ``!pin`` is measured negative unate, Y's rise on the
       pin's falling edge.
     - ``test_an_inverter_is_negative_unate_with_its_edges_the_right_way_round``, the arcs items
       of the inverters.
   * - E4
     - A tie cell has no input: no leakage state to name, and the Liberty reader took leakage
       from per-state groups only.
     - medium
     - One state; the cell's own cell_leakage_power, read back when a tie cell has no state
       group.
     - The liberty and logic items of altr_conb_1, ``make liberty`` giving back the committed
       files.
   * - E5
     - Every gate column of a poly group had its own poly contact and li1 pad, so the straps
       between a group's gates kept li.3 from a pad they never needed (altr_inv_4 and
       altr_hdrsw_4 in src).
     - low
     - One poly contact per group, at its terminal column; the others reach it on the poly bar.
     - The drc and lvs items of every cell with a poly group, the compaction table at 5d7c355.

What the first build showed about the plan
------------------------------------------

Building altr_tap_1, altr_fill_1, altr_aobuf_2 and altr_hdrsw_4 in both templates showed four
things that the plan did not say.

**lvt N devices do not fit under the src hvtp strip.** The kit's hvtp strip runs the full cell
width from y = 1.25. An lvt N finger needs 0.18 of lvtn round its gate (lvtn.4b) and 0.38 from
lvtn to hvtp (lvtn.9). A flipped row's lvtn may sit at any x across VGND, so lvtn must also stay
half of lvtn.2 (0.19) from the VGND edge. That leaves 0.32 um, under the least modelled width of
0.42, so the plan's gated-path N type cannot be drawn in src under a full hvtp strip. It needs
holes in hvtp over the pfet_01v8 columns, which S6 now asks for.

**Implants that touch a horizontal cell edge.** For the same reason (a flipped row at any x
offset), no implant may reach the top or bottom edge over part of the width. The hv N band starts
at 0.535 so that hvntm keeps 0.35 (half of hvntm.2) from the VGND edge.

**The bleeder is a switch.** It conducts only in sleep and leaks the rest of the time, so it takes
the lowest-leakage N type, nfet_01v8, as the kit's own bleeder cell does (S7).

**hv n+ diffusion to n-well.** Inside hvi the spacing is 0.43 (hvdifftap.18), which the kit's Magic
deck does not check (it checks difftap.9, 0.34). The hv bands keep 0.43.

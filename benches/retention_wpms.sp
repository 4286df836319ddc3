retention_wpms: altr_srdfxtp_wpms_1 keeps its bit through a sleep of hold_s seconds
* Library cells only: one altr_hdrsw_4 drives the gated rail VVDD from KAPWR; altr_aobuf_2 buffers
* SLEEP (to the switch and the flops) and CLK; four altr_srdfxtp_wpms_1 sit on VVDD, one for each
* pair of stored bit and held D:
*   X1 stores 0, D held 0    X2 stores 0, D held 1    X3 stores 1, D held 0    X4 stores 1, D held 1
* Each flop's KAPWR and VPB (n-well) pins have their own 0 V sources, so the sleep current is the
* flop's own, not the switch's or the buffers'.
*
* The sequence (architecture, section 2), all from PWL sources that stop during the hold:
*   0 to 40 ns    D at the stored bit, CLK rises at 10 and 30 ns and falls at 20 and 40 ns
*   40 ns         the clock is gated: CLK held low from here to the end, as a clock gate on KAPWR
*                 upstream of the buffer holds it (the sleep contract)
*   50 ns         D changes to the held value (X2 and X3 change)
*   t_sleep       SLEEP rises; VVDD is bled by the switch cell's bleeder
*   t_wake        SLEEP falls after a hold of t_hold; VVDD recovers through the header
*   read          Q is read at the end of the run, t_hold x 1.00001 (9.94 us after the wake for a
*                 hold of 1 s), if VVDD is then over 95% of vdd; CLK has no edge after t_wake
* The hold is its own phase: nothing changes in it, and the maximum step is t_hold / 200. It lasts
* hold_s (the rows' value) and until VVDD and the storage nodes (MA, MB, SL, SB of every flop)
* have settled: each moves by less than 1% of vdd over the last tenth of the hold. A hold that has
* not settled is doubled, at most three times (four runs); if none settles, no figure is printed,
* and every row of the bench fails.
* Times reach the tran command and the measures as text, which ngspice writes with six digits, so
* the run's end is a multiple of t_hold (1.00001) rather than t_wake plus a few microseconds.
*
* Figures:
*   q_margin_pct    Q at the read as a share of the rail on the stored bit's side, least of the four
*   vvdd_hold_pct   VVDD at the end of the hold, as a share of vdd
*   kapwr_sleep_na  a flop's KAPWR and VPB current at the end of the hold, greatest of the four
*   collapse_us     buffered SLEEP rising through vdd/2 to VVDD under 10% of vdd
*   wake_ns         buffered SLEEP falling through vdd/2 to VVDD over 90% of vdd

* Gear integration: over the hold's long steps the trapezoidal rule rings from one point to the
* next (a flop's KAPWR current swung between +7.8 and -7.8 uA on the schematic at tt, 27 C, where
* the operating point gives picoamps).
.option method=gear

.param t_edge = 200p
.param t_sleep = 60n
.param t_hold = {hold_s}
.param t_wake = {t_sleep + t_hold}
.csparam hold_c = {hold_s}
.csparam sleep_c = {t_sleep}
.csparam vdd_c = {vdd}

VKAP kap 0 {vdd}

* SLEEP and CLK, each through an always-on buffer
VSLI sli 0 pwl(0 0 {t_sleep} 0 {t_sleep + t_edge} {vdd} {t_wake} {vdd} {t_wake + t_edge} 0)
XBS sli kap 0 0 kap vvdd slp altr_aobuf_2
VCKI cki 0 pwl(0 0 10n 0 {10n + t_edge} {vdd} 20n {vdd} {20n + t_edge} 0 30n 0 {30n + t_edge} {vdd} 40n {vdd} {40n + t_edge} 0)
XBC cki kap 0 0 kap vvdd clk altr_aobuf_2

* the header switch and its bleeder
XH kap slp 0 0 kap vvdd altr_hdrsw_4

* four flops; ports CLK D KAPWR Q SLEEP VGND VNB VPB VPWR
VD1 d1 0 0
VD2 d2 0 pwl(0 0 50n 0 {50n + t_edge} {vdd})
VD3 d3 0 pwl(0 {vdd} 50n {vdd} {50n + t_edge} 0)
VD4 d4 0 {vdd}
VK1 kap k1 0
VB1 kap b1 0
X1 clk d1 k1 q1 slp 0 0 b1 vvdd altr_srdfxtp_wpms_1
VK2 kap k2 0
VB2 kap b2 0
X2 clk d2 k2 q2 slp 0 0 b2 vvdd altr_srdfxtp_wpms_1
VK3 kap k3 0
VB3 kap b3 0
X3 clk d3 k3 q3 slp 0 0 b3 vvdd altr_srdfxtp_wpms_1
VK4 kap k4 0
VB4 kap b4 0
X4 clk d4 k4 q4 slp 0 0 b4 vvdd altr_srdfxtp_wpms_1
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f

.control
let vdd_l = vdd_c
let th = hold_c
let settled = 0
let run = 1
repeat 4
  let tw = sleep_c + th
  let tend = th * 1.00001
  let tmax = th / 200
  alterparam t_hold = $&th
  reset
  tran 100p $&tend 0 $&tmax
  let t1 = tw - th / 10
  let t2 = th
  let dv_max = 0
  foreach n vvdd x1.ma x1.mb x1.sl x1.sb x2.ma x2.mb x2.sl x2.sb x3.ma x3.mb x3.sl x3.sb x4.ma x4.mb x4.sl x4.sb
    meas tran va find v($n) at=$&t1
    meas tran vb find v($n) at=$&t2
    let dv = abs(vb - va)
    if dv gt dv_max
      let dv_max = dv
    end
  end
  echo "note: hold $&run of at most 4, $&th s: the watched nodes moved by at most $&dv_max V over its last tenth"
  if dv_max lt 0.01 * vdd_l
    let settled = 1
    break
  end
  let th = 2 * th
  let run = run + 1
end

if settled eq 1
  * at the end of the hold, t_sleep before the wake
  let t2 = th
  meas tran vvdd_end find v(vvdd) at=$&t2
  let vvdd_hold_pct = 100 * vvdd_end / vdd_l
  let kapwr_sleep_na = 0
  foreach k 1 2 3 4
    meas tran ik find i(vk$k) at=$&t2
    meas tran ib find i(vb$k) at=$&t2
    let i_na = (ik + ib) * 1e9
    echo "note: X$k draws $&i_na nA from KAPWR and VPB at the end of the hold"
    if i_na gt kapwr_sleep_na
      let kapwr_sleep_na = i_na
    end
  end
  meas tran sl1 find v(x1.sl) at=$&t2
  meas tran sl2 find v(x2.sl) at=$&t2
  meas tran sl3 find v(x3.sl) at=$&t2
  meas tran sl4 find v(x4.sl) at=$&t2
  echo "note: SL (the slave's !D) of X1 to X4 at the end of the hold: $&sl1 $&sl2 $&sl3 $&sl4 V"

  * collapse and wake, between the buffered SLEEP and VVDD. The crossings are found by a walk over
  * the time points, interpolated between the two that straddle the level (VVDD's never before the
  * SLEEP edge), so that a VVDD that never crosses leaves its figure out (with a note) and the
  * figures that do not rest on it are still printed. The walk, not meas: a measure's result keeps
  * six digits, and the wake comes 1.00000006 s into the run.
  let vhalf = 0.5 * vdd_l
  let v10 = 0.1 * vdd_l
  let v90 = 0.9 * vdd_l
  let v95 = 0.95 * vdd_l
  let vs = v(slp)
  let vv = v(vvdd)
  let tt = time
  let nt = length(tt)
  let t_down = -1
  let t_up = -1
  let t_low = -1
  let t_high = -1
  let k = 1
  while k lt nt
    if t_down lt 0
      if vs[k] ge vhalf
        let t_down = tt[k - 1] + (tt[k] - tt[k - 1]) * (vhalf - vs[k - 1]) / (vs[k] - vs[k - 1])
      end
    else
      if t_up lt 0
        if vs[k] le vhalf
          let t_up = tt[k - 1] + (tt[k] - tt[k - 1]) * (vs[k - 1] - vhalf) / (vs[k - 1] - vs[k])
        end
      end
    end
    if t_down gt 0
      if t_low lt 0
        if vv[k] lt v10
          let t_low = tt[k - 1] + (tt[k] - tt[k - 1]) * (vv[k - 1] - v10) / (vv[k - 1] - vv[k])
          if t_low lt t_down
            let t_low = t_down
          end
        end
      end
    end
    if t_up gt 0
      if t_high lt 0
        if vv[k] gt v90
          let t_high = tt[k - 1] + (tt[k] - tt[k - 1]) * (v90 - vv[k - 1]) / (vv[k] - vv[k - 1])
          if t_high lt t_up
            let t_high = t_up
          end
        end
      end
    end
    let k = k + 1
  end
  if t_low gt 0
    let collapse_us = (t_low - t_down) * 1e6
  else
    echo "note: VVDD never fell under 10% of vdd after SLEEP rose; collapse_us is not printed"
  end
  if t_high gt 0
    let wake_ns = (t_high - t_up) * 1e9
  else
    echo "note: VVDD never rose over 90% of vdd after SLEEP fell; wake_ns is not printed"
  end

  * Q at the end of the run; X1 and X2 store 0, X3 and X4 store 1
  let nn = length(time)
  let vvdd_read = v(vvdd)[nn - 1]
  let q1r = v(q1)[nn - 1]
  let q2r = v(q2)[nn - 1]
  let q3r = v(q3)[nn - 1]
  let q4r = v(q4)[nn - 1]
  echo "note: VVDD is $&vvdd_read V when Q is read"
  let m1 = 100 * (vdd_l - q1r) / vdd_l
  let m2 = 100 * (vdd_l - q2r) / vdd_l
  let m3 = 100 * q3r / vdd_l
  let m4 = 100 * q4r / vdd_l
  echo "note: Q margins at the read, X1 to X4: $&m1 $&m2 $&m3 $&m4 %"
  let q_margin_pct = m1
  if m2 lt q_margin_pct
    let q_margin_pct = m2
  end
  if m3 lt q_margin_pct
    let q_margin_pct = m3
  end
  if m4 lt q_margin_pct
    let q_margin_pct = m4
  end
  if vvdd_read gt v95
    print q_margin_pct
  else
    echo "note: VVDD is not back over 95% of vdd when Q is read; q_margin_pct is not printed"
  end
  print vvdd_hold_pct
  print kapwr_sleep_na
  if t_low gt 0
    print collapse_us
  end
  if t_high gt 0
    print wake_ns
  end
else
  echo "note: no hold of the four settled; no figure is printed"
end
.endc
.end

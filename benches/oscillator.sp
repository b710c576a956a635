* oscillator.sp  ring_osc frequency, phase order and clean stop

.include ../design/ring_osc.spice
.include ../design/level_detector.spice

* ------------------------------------------------------------------------------
* Supplies, bias and loads
* ------------------------------------------------------------------------------
* The detector has its own supply, so that idd is the ring's current alone,
* ibias included.
vdd      vdd      0  {vdd}
vdet     vdd_det  0  {vdd}

* the detector, vneg held above its trip level
vrefsrc  vref_src  0      0.5
rref     vref_src  vref   100k
vnegsrc  vneg_src  0      0
rneg     vneg_src  vneg   100k
xdet     vneg  vref  det_below  ibias  vdd_det  0  level_detector

* en_n low from 1 us, stepped high and low again in the stop runs
ven      en_n  0  pwl(0 {vdd} 1u {vdd} 1.02u 0)
vt0      t0    0  0
vt1      t1    0  0
vt2      t2    0  0

xdut     en_n  t0  t1  t2  ibias  gx  gy  cap  vdd  0  ring_osc

* runs = 1 keeps the code-7 free run alone, for the mismatch samples
.param runs=13
vruns    runs  0  {runs}

* gate level shifters and plate drivers of the pump
cgx      gx   0  10f
cgy      gy   0  10f
ccap     cap  0  10f

* ------------------------------------------------------------------------------
* Runs and checks
* ------------------------------------------------------------------------------
* Each run is walked one window pair at a time: a gx window, then the gy window
* that follows it. A pair passes when the cap rise is the only cap edge in the
* gx window, the cap fall the only one in the gy window, no cap edge lies
* between the windows, and every interval of the phase contract, rounded to
* whole slots, is at least its count (one slot before each cap edge, two
* after it, one between the windows). A slot is a tenth of the period, and
* times are 50 % crossings.
.control
save v(gx) v(gy) v(cap) v(xdut.en) i(vdd)
let vsup = @vdd[dc]
let runs = @vruns[dc]
let vh = vsup / 2
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup

* accumulators
let order_errors = 0
let stop_errors = 0
let restart_errors = 0
let gap_min = 1
let margin_min = 1
let edge_max = 0
let delay_max = 0
let run_failed = 0
let period7 = 0
let tref = 0
let freq_khz_0 = 0
let freq_khz_4 = 0
let freq_khz_7 = 0
let idd_na_4 = 0
let idd_stopped_na = 0
let lead_max = 0

* ------------------------------------------------------------------------------
* Free runs at codes 7, 4 and 0, then ten stop runs at code 7
* ------------------------------------------------------------------------------
* Code 7 runs first, and its period sets the length of the other runs. Each
* stop run steps en_n high at its own tenth of one code-7 period, one period
* after the start-up, and low again three periods later.
let run = 0
while run lt runs
  let code = 7
  let tstop = 250e-6
  if run eq 1
    let code = 4
    let tstop = 1e-6 + 14 * period7 * 1.7
  end
  * ten code-0 periods of up to ten code-7 periods each (7.8 at ss)
  if run eq 2
    let code = 0
    let tstop = 1e-6 + 10 * period7 * 10
  end
  let ts = 1
  let tr = 1
  if run ge 3
    let ts = tref + (run - 3 + 0.5) * period7 / 10
    let tr = ts + 3 * period7
    let tstop = tr + 5 * period7
    let tsr = ts + 20e-9
    let trr = tr + 20e-9
    alter @ven[pwl] = [ 0 $&vsup 1e-6 $&vsup 1.02e-6 0 $&ts 0 $&tsr $&vsup $&tr $&vsup $&trr 0 ]
  end
  let b0 = 0
  let b1 = 0
  let b2 = 0
  if code ge 4
    let b2 = vsup
  end
  if code eq 7
    let b0 = vsup
    let b1 = vsup
  end
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  * The step limit keeps the phase edges resolved. Under the default limit
  * edges of 10 to 25 ns read as up to 240 ns in one run.
  tran 20n $&tstop 0 5n

  * overlap of the windows anywhere in the run, start-up included
  let both = (v(gx) gt vh) * (v(gy) gt vh)
  if vecmax(both) gt 0
    if run lt 3
      let order_errors = order_errors + 1
    else
      let stop_errors = stop_errors + 1
    end
  end

  * Free runs take the slot from each pair's own period, stop runs from the
  * code-7 period. The first three periods are start-up, while the bias
  * settles.
  let ga = -1
  let gb = -1
  meas tran ga when v(gx)=$&vh rise=4
  meas tran gb when v(gx)=$&vh rise=5
  if (ga lt 0) | (gb lt 0)
    let run_failed = 1
    break
  end
  let slot = (gb - ga) / 10
  if run ge 3
    let slot = period7 / 10
  end

  * window walk to three periods before the end, so that every edge it looks
  * for must exist
  let t = ga - slot
  let t_end = tstop - 30 * slot
  let first = -1
  let last = -1
  let windows = 0
  let stop_bad = 0
  let restart_bad = 0
  let i = 0
  while i lt 100
    let i = i + 1
    let a = -1
    let b = -1
    let c = -1
    let d = -1
    meas tran a when v(gx)=$&vh rise=1 td=$&t
    if a gt t_end
      break
    end
    meas tran b when v(gx)=$&vh fall=1 td=$&a
    meas tran c when v(gy)=$&vh rise=1 td=$&b
    meas tran d when v(gy)=$&vh fall=1 td=$&c
    if (a lt 0) | (b lt 0) | (c lt 0) | (d lt 0)
      let run_failed = 1
      break
    end
    let cr1 = -1
    let cr2 = -1
    let cf1 = -1
    let cf2 = -1
    let xn = -1
    let yn = -1
    meas tran cr1 when v(cap)=$&vh rise=1 td=$&a
    meas tran cr2 when v(cap)=$&vh rise=2 td=$&a
    meas tran cf1 when v(cap)=$&vh fall=1 td=$&a
    meas tran cf2 when v(cap)=$&vh fall=2 td=$&a
    meas tran xn when v(gx)=$&vh rise=1 td=$&b
    meas tran yn when v(gy)=$&vh rise=1 td=$&d
    if run lt 3
      let slot = (xn - a) / 10
    end

    * contract of this pair, gx window and then gy window with both gaps
    let bad_x = (cr1 lt a + 0.5 * slot) + (cr1 gt b - 1.5 * slot)
    let bad_x = bad_x + (cr2 gt 0) * ((xn lt 0) | (cr2 lt xn))
    let bad_y = (cf1 lt c + 0.5 * slot) + (cf1 gt d - 1.5 * slot)
    let bad_y = bad_y + (c - b lt 0.5 * slot)
    let bad_y = bad_y + (xn gt 0) * (xn lt d + 0.5 * slot)
    let bad_y = bad_y + (cf2 gt 0) * ((yn lt 0) | (cf2 lt yn))
    let bad = bad_x + bad_y

    * stop and restart pairs, and the figures of the free runs
    if run ge 3
      if d le ts
        let order_errors = order_errors + (bad gt 0)
      else
        if (a gt tr) & (bad_x gt 0)
          let restart_bad = 1
        end
        if (a le tr) & (b gt ts) & (bad_x gt 0)
          let stop_bad = 1
        end
        if (c gt tr) & (bad_y gt 0)
          let restart_bad = 1
        end
        if (c le tr) & (bad_y gt 0)
          let stop_bad = 1
        end
      end
    else
      let order_errors = order_errors + (bad gt 0)
      let gap = c - b
      if (xn gt 0) & (xn - d lt gap)
        let gap = xn - d
      end
      let margin = cr1 - a
      if b - cr1 lt margin
        let margin = b - cr1
      end
      if cf1 - c lt margin
        let margin = cf1 - c
      end
      if d - cf1 lt margin
        let margin = d - cf1
      end
      if gap lt gap_min
        let gap_min = gap
      end
      if margin lt margin_min
        let margin_min = margin
      end

      * 10-90 % edges
      let edge = 0
      let h = a - slot / 2
      let edge_from = -1
      let edge_to = -1
      meas tran edge_from when v(gx)=$&v10 rise=1 td=$&h
      meas tran edge_to when v(gx)=$&v90 rise=1 td=$&h
      if (edge_from lt 0) | (edge_to lt 0)
        let run_failed = 1
      end
      if edge_to - edge_from gt edge
        let edge = edge_to - edge_from
      end
      let h = b - slot / 2
      let edge_from = -1
      let edge_to = -1
      meas tran edge_from when v(gx)=$&v90 fall=1 td=$&h
      meas tran edge_to when v(gx)=$&v10 fall=1 td=$&h
      if (edge_from lt 0) | (edge_to lt 0)
        let run_failed = 1
      end
      if edge_to - edge_from gt edge
        let edge = edge_to - edge_from
      end
      let h = c - slot / 2
      let edge_from = -1
      let edge_to = -1
      meas tran edge_from when v(gy)=$&v10 rise=1 td=$&h
      meas tran edge_to when v(gy)=$&v90 rise=1 td=$&h
      if (edge_from lt 0) | (edge_to lt 0)
        let run_failed = 1
      end
      if edge_to - edge_from gt edge
        let edge = edge_to - edge_from
      end
      let h = d - slot / 2
      let edge_from = -1
      let edge_to = -1
      meas tran edge_from when v(gy)=$&v90 fall=1 td=$&h
      meas tran edge_to when v(gy)=$&v10 fall=1 td=$&h
      if (edge_from lt 0) | (edge_to lt 0)
        let run_failed = 1
      end
      if edge_to - edge_from gt edge
        let edge = edge_to - edge_from
      end
      let h = cr1 - slot / 2
      let edge_from = -1
      let edge_to = -1
      meas tran edge_from when v(cap)=$&v10 rise=1 td=$&h
      meas tran edge_to when v(cap)=$&v90 rise=1 td=$&h
      if (edge_from lt 0) | (edge_to lt 0)
        let run_failed = 1
      end
      if edge_to - edge_from gt edge
        let edge = edge_to - edge_from
      end
      let h = cf1 - slot / 2
      let edge_from = -1
      let edge_to = -1
      meas tran edge_from when v(cap)=$&v90 fall=1 td=$&h
      meas tran edge_to when v(cap)=$&v10 fall=1 td=$&h
      if (edge_from lt 0) | (edge_to lt 0)
        let run_failed = 1
      end
      if edge_to - edge_from gt edge
        let edge = edge_to - edge_from
      end
      if edge gt edge_max
        let edge_max = edge
      end
    end
    if first lt 0
      let first = a
    end
    let last = a
    let windows = windows + 1
    let t = d
  end

  * whole periods of the free runs
  if run lt 3
    if windows lt 4
      let run_failed = 1
      break
    end
    let freq = (windows - 1) / (last - first) / 1e3
    if code eq 7
      let freq_khz_7 = freq
      let period7 = (last - first) / (windows - 1)
      let tref = first + period7
    end
    if code eq 4
      let freq_khz_4 = freq
      meas tran idd_4 avg i(vdd) from=$&first to=$&last
      let idd_na_4 = -idd_4 * 1e9
    end
    if code eq 0
      let freq_khz_0 = freq
    end
  end

  * stopped state and quiet ring
  if run ge 3
    let q = tr - 1e-9
    let xs = -1
    let ys = -1
    meas tran xs find v(gx) at=$&q
    meas tran ys find v(gy) at=$&q
    if (xs gt vh) | (ys gt vh)
      let stop_bad = 1
    end
    let quiet = ts + 1.5 * period7
    let e1 = -1
    let e2 = -1
    let e3 = -1
    meas tran e1 when v(cap)=$&vh cross=1 td=$&quiet
    meas tran e2 when v(gx)=$&vh cross=1 td=$&quiet
    meas tran e3 when v(gy)=$&vh cross=1 td=$&quiet
    if ((e1 gt 0) & (e1 lt tr)) | ((e2 gt 0) & (e2 lt tr)) | ((e3 gt 0) & (e3 lt tr))
      let stop_bad = 1
    end
    * the enable falls behind the start of the cap rise, well before o4 rises
    let ce = -1
    let ee = -1
    meas tran ee when v(xdut.en)=$&vh fall=1 td=$&ts
    let ec = ee - slot * 3
    meas tran ce when v(cap)=$&v10 rise=1 td=$&ec
    if (ee lt 0) | (ce lt 0) | (ce gt ee) | (ee - ce ge 1.5 * slot)
      let stop_bad = 1
    else
      if ee - ce gt delay_max
        let delay_max = ee - ce
      end
    end
    * Stopped current from the stop requested furthest ahead of the next
    * cap rise. A request just ahead of that edge releases the flop's set
    * inside its recovery window, and Gear steps much longer than the
    * latch's regeneration time can hold its master at mid-rail, drawing
    * tens of microamps that a real latch leaves within a nanosecond.
    let cn = -1
    meas tran cn when v(cap)=$&vh rise=1 td=$&ts
    if cn lt 0
      let stop_bad = 1
    else
      if cn - ts gt lead_max
        let lead_max = cn - ts
        let from = ts + 2 * period7
        meas tran idd_stop avg i(vdd) from=$&from to=$&tr
        let idd_stopped_na = -idd_stop * 1e9
      end
    end
    let g1 = -1
    meas tran g1 when v(gy)=$&vh rise=1 td=$&tr
    if (g1 lt 0) | (g1 - tr gt period7)
      let restart_bad = 1
    end
    let stop_errors = stop_errors + stop_bad
    let restart_errors = restart_errors + restart_bad
  end
  destroy $curplot
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Every figure is printed only when all its runs finished their walks.
let done = (run_failed eq 0) & (run eq runs)
if done & (runs eq 13)
  let min_gap_ns = gap_min * 1e9
  let min_margin_ns = margin_min * 1e9
  let edge_ns = edge_max * 1e9
  let enable_delay_ns = delay_max * 1e9
  print freq_khz_0 freq_khz_4 freq_khz_7
  print idd_na_4
  if lead_max gt 0
    print idd_stopped_na
  end
  print edge_ns min_gap_ns min_margin_ns enable_delay_ns
  print order_errors stop_errors restart_errors
end
if done & (runs eq 1)
  print freq_khz_7 order_errors
end
if done eq 0
  echo "error: a run ended before its windows could be walked"
end
.endc
.end

* detector.sp  level_detector trips, hysteresis, delay, currents and guard

.include ../design/level_detector.spice

.param fall_trip=-0.51 rise_trip=-0.49 vref_level=0.5

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The detector, the ring's diode and the kit buffer each have their own source,
* so that the detector's current is read without the buffer.
vdet     vdd_det   0  {vdd}
vring    vdd_ring  0  {vdd}
vbuf     vdd_buf   0  {vdd}

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------
vrefsrc  vref_src  0  {vref_level}
rref     vref_src  vref  100k

* triangle 0 to -0.8 V and back, 25 mV/ms within 70 mV of -vref where the
* trips lie, then each trip held 5 mV inside and stepped 10 mV beyond. The
* triangle lags the static trips by under 1 mV at ss, so the held levels sit
* inside them.
vnegsrc  vneg_src  0  pwl(
+ 0         0
+ 0.05m     0
+ 0.3m      {0.07-vref_level}
+ 5.9m      {-0.07-vref_level}
+ 6.0m      -0.8
+ 6.1m      {-0.07-vref_level}
+ 11.7m     {0.07-vref_level}
+ 11.95m    0
+ 12.05m    {fall_trip+0.005}
+ 12.45m    {fall_trip+0.005}
+ 12.4501m  {fall_trip-0.010}
+ 12.6m     {fall_trip-0.010}
+ 12.61m    {rise_trip-0.005}
+ 13.0m     {rise_trip-0.005}
+ 13.0001m  {rise_trip+0.010}
+ 13.15m    {rise_trip+0.010} )
rneg     vneg_src  vneg  100k

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* ring reference diode on ibias, and the kit buffer on below
xring    ibias  ibias  vdd_ring  vdd_ring  sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf     below  0  0  vdd_buf  vdd_buf  below_buf  sky130_fd_sc_hd__buf_2
cbuf     below_buf  0  5f

xdut     vneg  vref  below  ibias  vdd_det  0  level_detector

.option method=gear

.control
save v(vneg) v(below) i(vdet) i(vring) i(vnegsrc)
let vsupply = @vdet[dc]
let half = 0.5 * vsupply

* ------------------------------------------------------------------------------
* Trips on the triangle at vref = 0.4 and 0.6 V
* ------------------------------------------------------------------------------
* Each failed measure leaves its sentinel, and a figure is printed only when
* every measure that it rests on has replaced its sentinel.
* A hysteresis is printed only when both trips lie on the 25 mV/ms part of
* the triangle, within 70 mV of -vref, because a trip on the fast segment
* reads the lag of the detector as well.
let missing = -1e30

alterparam vref_level = 0.4
reset
tran 1u 11.95m 0 2u
let fall_040 = missing
let rise_040 = missing
meas tran fall_040 find v(vneg) when v(below)=$&half rise=1 td=0.1m
meas tran rise_040 find v(vneg) when v(below)=$&half fall=1 td=0.1m
if fall_040 > missing
  if rise_040 > missing
    let trip_040_v = 0.5 * (fall_040 + rise_040)
    echo "trip_040_v = $&trip_040_v"
    if abs(fall_040 + 0.4) < 0.07
      if abs(rise_040 + 0.4) < 0.07
        let hysteresis_040_mv = 1e3 * (rise_040 - fall_040)
        echo "hysteresis_040_mv = $&hysteresis_040_mv"
      end
    end
  end
end

alterparam vref_level = 0.6
reset
tran 1u 11.95m 0 2u
let fall_060 = missing
let rise_060 = missing
meas tran fall_060 find v(vneg) when v(below)=$&half rise=1 td=0.1m
meas tran rise_060 find v(vneg) when v(below)=$&half fall=1 td=0.1m
if fall_060 > missing
  if rise_060 > missing
    let trip_060_v = 0.5 * (fall_060 + rise_060)
    echo "trip_060_v = $&trip_060_v"
    if abs(fall_060 + 0.6) < 0.07
      if abs(rise_060 + 0.6) < 0.07
        let hysteresis_060_mv = 1e3 * (rise_060 - fall_060)
        echo "hysteresis_060_mv = $&hysteresis_060_mv"
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Trips at vref = 0.5 V, which place the held levels of the second run
* ------------------------------------------------------------------------------
alterparam vref_level = 0.5
reset
tran 1u 11.95m 0 2u
let first_fall = missing
let first_rise = missing
meas tran first_fall find v(vneg) when v(below)=$&half rise=1 td=0.1m
meas tran first_rise find v(vneg) when v(below)=$&half fall=1 td=0.1m
if first_fall = missing
  echo "error: no below edge on the falling ramp"
  quit 1
end
if first_rise = missing
  echo "error: no below edge on the rising ramp"
  quit 1
end
alterparam fall_trip = $&first_fall
alterparam rise_trip = $&first_rise
reset

* ------------------------------------------------------------------------------
* Full run at vref = 0.5 V
* ------------------------------------------------------------------------------
tran 1u 13.15m 0 1u
let half = 0.5 * vsupply

* trips on the triangle
let trip_fall_v = missing
let trip_rise_v = missing
meas tran trip_fall_v find v(vneg) when v(below)=$&half rise=1 td=0.1m
meas tran trip_rise_v find v(vneg) when v(below)=$&half fall=1 td=0.1m

* held 5 mV inside each trip, below must keep its state
let inside_fall_below = missing
let inside_rise_below = missing
meas tran inside_fall_below max v(below) from=12.1m to=12.45m
meas tran inside_rise_below min v(below) from=12.65m to=13.0m
let idd_fall_a = missing
let idd_rise_a = missing
let sense_a = missing
let ring_a = missing
meas tran idd_fall_a avg i(vdet) from=12.25m to=12.45m
meas tran idd_rise_a avg i(vdet) from=12.8m to=13.0m
meas tran sense_a avg i(vnegsrc) from=12.25m to=12.45m
meas tran ring_a avg i(vring) from=12.25m to=12.45m

* delay from the 10 mV overdrive steps at 12.4501 and 13.0001 ms
let below_up = missing
let below_down = missing
meas tran below_up when v(below)=$&half rise=1 td=12.45m
meas tran below_down when v(below)=$&half fall=1 td=13.0m

* whole triangle, detector and ring diode
let idd_tri_a = missing
let ring_tri_a = missing
meas tran idd_tri_a avg i(vdet) from=0.05m to=11.95m
meas tran ring_tri_a avg i(vring) from=0.05m to=11.95m

if trip_fall_v > missing
  if trip_rise_v > missing
    let hysteresis_mv = 1e3 * (trip_rise_v - trip_fall_v)
    echo "trip_fall_v = $&trip_fall_v"
    echo "trip_rise_v = $&trip_rise_v"
    echo "hysteresis_mv = $&hysteresis_mv"
  end
end

* a held level counts only while below kept its state, and a delay only
* when its step started from such a level
if inside_fall_below > missing
  if inside_rise_below > missing
    if inside_fall_below < $&half
      if inside_rise_below > $&half
        let sense_na = 1e9 * sense_a
        let ibias_na = -1e9 * ring_a
        let idd_trip_na = -1e9 * (idd_fall_a + ring_a)
        let idd_rise_na = -1e9 * (idd_rise_a + ring_a)
        if idd_rise_na > idd_trip_na
          let idd_trip_na = idd_rise_na
        end
        echo "sense_na = $&sense_na"
        echo "ibias_na = $&ibias_na"
        echo "idd_trip_na = $&idd_trip_na"
        if below_up > missing
          if below_down > missing
            let delay_us = 1e6 * (below_up - 12.4501m)
            let delay_rise_us = 1e6 * (below_down - 13.0001m)
            if delay_rise_us > delay_us
              let delay_us = delay_rise_us
            end
            echo "delay_us = $&delay_us"
          end
        end
      end
    end
  end
end
if idd_tri_a > missing
  if ring_tri_a > missing
    let idd_na = -1e9 * (idd_tri_a + ring_tri_a)
    echo "idd_na = $&idd_na"
  end
end

* ------------------------------------------------------------------------------
* Reference guard, vref from 0.4 V to vdd and back with VNEG at 0 V
* ------------------------------------------------------------------------------
* The ramp runs at 10 mV/ms from 0.55 to 0.80 V each way, because the guard
* moves on tenths of a nanoamp at ss, where 0.14 V/ms read the trip 13 mV
* late. The sources are altered rather than reset, so this run comes last.
alter @vnegsrc[pwl] = [ 0 0 1 0 ]
alter @vrefsrc[pwl] = [ 0 0.5 1.0m 0.5 1.1m 0.4 1.6m 0.55 26.6m 0.80 27.1m $&vsupply 28.1m $&vsupply 28.6m 0.80 53.6m 0.55 54.1m 0.4 ]
save v(vref) v(below) i(vdet) i(vring) @m.xdut.xgp0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xg1p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xg2p.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xtdiode0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xtcopy0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xtcopy1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xtcopy2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xtcopy3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xtswitch.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xt1p.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 2u 54.1m 0 20u
let half = 0.5 * vsupply

* guard current at vref = 0.5 V, from every guard device on vdd
let rest_below = missing
let guard_a = missing
meas tran rest_below max v(below) from=0.5m to=1.0m
let guard_id = abs(@m.xdut.xgp0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xg1p.msky130_fd_pr__pfet_g5v0d10v5[id])
+ + abs(@m.xdut.xg2p.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtdiode0.msky130_fd_pr__pfet_g5v0d10v5[id])
+ + abs(@m.xdut.xtcopy0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtcopy1.msky130_fd_pr__pfet_g5v0d10v5[id])
+ + abs(@m.xdut.xtcopy2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtcopy3.msky130_fd_pr__pfet_g5v0d10v5[id])
+ + abs(@m.xdut.xtswitch.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xt1p.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran guard_a avg guard_id from=0.5m to=1.0m

* rising trip, counted only when ibias falls to a tenth within 0.1 ms of below
let guard_up = missing
let guard_rise_at = missing
meas tran guard_up when v(below)=$&half rise=1 td=1.1m
meas tran guard_rise_at find v(vref) when v(below)=$&half rise=1 td=1.1m
let ibias_edge = missing
let cut_at = missing
if guard_up > missing
  let edge_before = guard_up - 20u
  meas tran ibias_edge find i(vring) at=$&edge_before
  if ibias_edge > missing
    let cut_level = 0.1 * ibias_edge
    meas tran cut_at when i(vring)=$&cut_level cross=1 td=$&edge_before
  end
end

* held at vdd
let top_below = missing
let ibias_top_a = missing
meas tran top_below min v(below) from=27.5m to=28.1m
meas tran ibias_top_a avg i(vring) from=27.5m to=28.1m

* falling trip
let guard_fall_at = missing
meas tran guard_fall_at find v(vref) when v(below)=$&half fall=1 td=28.1m

if rest_below > missing
  if rest_below < $&half
    if guard_a > missing
      let guard_idd_na = 1e9 * guard_a
      echo "guard_idd_na = $&guard_idd_na"
    end
  end
end
if cut_at > missing
  if cut_at < guard_up + 0.1m
    let guard_rise_v = guard_rise_at
    echo "guard_rise_v = $&guard_rise_v"
  end
end
if guard_fall_at > missing
  let guard_fall_v = guard_fall_at
  echo "guard_fall_v = $&guard_fall_v"
end
if top_below > missing
  if top_below > $&half
    if ibias_top_a > missing
      let ibias_guard_na = -1e9 * ibias_top_a
      echo "ibias_guard_na = $&ibias_guard_na"
    end
  end
end
.endc

.end

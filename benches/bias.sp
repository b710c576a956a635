* bias.sp  ring bias current against vref, from a supply ramp

.include ../design/level_detector.spice

.param vref_level=0.5

* ------------------------------------------------------------------------------
* Supplies and stimuli
* ------------------------------------------------------------------------------
* The ring's diode has its own source, so ibias is read apart from the
* detector. Both supplies rise in 100 us, as in the whole-circuit benches.
vdet     vdd_det   0  pwl(0 0 100u {vdd})
vring    vdd_ring  0  pwl(0 0 100u {vdd})

vrefsrc  vref_src  0  {vref_level}
rref     vref_src  vref  100k
vnegsrc  vneg  0  0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* ring reference diode on ibias
xring    ibias  ibias  vdd_ring  vdd_ring  sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdut     vneg  vref  below  ibias  vdd_det  0  level_detector

.option method=gear

.control
save i(vring)

* ------------------------------------------------------------------------------
* One run per vref level, each read over the last millisecond of 2 ms
* ------------------------------------------------------------------------------
* A level is printed only when its run finished and its measure replaced the
* sentinel. The 0.40 and 0.60 V currents are kept in variables for the ratio,
* because each run opens a plot of its own.
alterparam vref_level = 0
reset
tran 1u 2m 0 2u
let missing = -1e30
let ring_000 = missing
meas tran ring_000 avg i(vring) from=1m to=2m
if ring_000 > missing
  let ibias_000_pa = -1e12 * ring_000
  echo "ibias_000_pa = $&ibias_000_pa"
end

alterparam vref_level = 0.4
reset
tran 1u 2m 0 2u
let missing = -1e30
let ring_040 = missing
meas tran ring_040 avg i(vring) from=1m to=2m
if ring_040 > missing
  let ibias_040_na = -1e9 * ring_040
  echo "ibias_040_na = $&ibias_040_na"
  set low_level = $&ibias_040_na
end

alterparam vref_level = 0.5
reset
tran 1u 2m 0 2u
let missing = -1e30
let ring_050 = missing
meas tran ring_050 avg i(vring) from=1m to=2m
if ring_050 > missing
  let ibias_050_na = -1e9 * ring_050
  echo "ibias_050_na = $&ibias_050_na"
end

alterparam vref_level = 0.6
reset
tran 1u 2m 0 2u
let missing = -1e30
let ring_060 = missing
meas tran ring_060 avg i(vring) from=1m to=2m
if ring_060 > missing
  let ibias_060_na = -1e9 * ring_060
  echo "ibias_060_na = $&ibias_060_na"
  if $?low_level
    let ibias_ratio = ibias_060_na / $low_level
    echo "ibias_ratio = $&ibias_ratio"
  end
end
.endc

.end

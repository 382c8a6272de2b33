* olotail overload sense
.include circuits/olotail_channel.spice
.option num_threads=1 method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
* a 1 ns charge at 20 ns, whose size and sign the search sets through the gain (1 mS is 1 fC)
vshape shape 0 pwl(0 0 20n 0 20.1n 1 21n 1 21.1n 0)
gdet wire 0 shape 0 1m
* static pins through 1 kohm, threshold code 14 for 5 fC
ven enable 0 {vdd}
ren enable en 1k
vtp tpin 0 0
rtp tpin tp 1k
rinj inj_en 0 1k
rthr4 thr4 0 1k
rthr3 thr3 vdd 1k
rthr2 thr2 vdd 1k
rthr1 thr1 vdd 1k
rthr0 thr0 0 1k

xchannel in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd 0 olotail_channel

* pad, bond wire and receiver on each output, next gate on hit
cload_p outp 0 3p
cload_n outn 0 3p
cload_hit hit 0 50f

.control
* Bisect the charge on a log scale between bounds, one short transient a step. A figure is
* printed only when the search saw both a trip and a pass, so a bound that is wrong leaves
* its row without a figure.
set steps = 6
save v(xchannel.over) v(xchannel.pre_a) v(vdd)

* positive charge, 0.25 to 1.5 pC
set lo = 250
set hi = 1500
set tripped = 0
set passed = 0
set swing = 0
repeat $steps
  let charge = sqrt($lo * $hi)
  let gain = -charge * 1e-6
  alter gdet gain = $&gain
  tran 0.5n 120n 0 0.5n
  let level = mean(v(vdd)) / 2
  meas tran top max v(xchannel.over) from=20n to=120n
  meas tran rest find v(xchannel.pre_a) at=19n
  meas tran low min v(xchannel.pre_a) from=20n to=120n
  if top > level
    set hi = $&charge
    set tripped = 1
  else
    let drop = (rest - low) * 1e3
    set lo = $&charge
    set passed = 1
    set swing = $&drop
  end
end
if $tripped = 1
  if $passed = 1
    let trip_pos_fc = $hi
    let swing_pos_mv = $swing
    print trip_pos_fc swing_pos_mv
  end
end

* negative charge, 0.7 to 4.2 pC
set lo = 700
set hi = 4200
set tripped = 0
set passed = 0
repeat $steps
  let charge = sqrt($lo * $hi)
  let gain = charge * 1e-6
  alter gdet gain = $&gain
  tran 0.5n 120n 0 0.5n
  let level = mean(v(vdd)) / 2
  meas tran top max v(xchannel.over) from=20n to=120n
  if top > level
    set hi = $&charge
    set tripped = 1
  else
    set lo = $&charge
    set passed = 1
  end
end
if $tripped = 1
  if $passed = 1
    let trip_neg_fc = $hi
    print trip_neg_fc
  end
end

.endc
.end

* startup_inject: gb_startup injector current, core off below and above the limit, core running
* ------------------------------------------------------------------------------
* startup_inject.sp   Injector current into a held vgn
* ------------------------------------------------------------------------------
.include ../cells/gb_startup.spice

vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Core off, below the limit
* ------------------------------------------------------------------------------
* vg at the supply turns the sense off and the pull-down on, so kick falls.
* da is tied to vg in every copy, as the join switch holds it there until
* kick rises.
xoff    vdd 0 offpd vdd offcp offgn offr vdd gb_startup
voffpd  offpd 0 0
voffcp  offcp 0 0
* 0.2 V is under the injection limit at every corner (0.41 V at ff_hot)
voffgn  offgn 0 0.2
voffr   offr  0 0

* ------------------------------------------------------------------------------
* Core off, above the limit
* ------------------------------------------------------------------------------
xcut    vdd 0 cutpd vdd cutcp cutgn cutr vdd gb_startup
vcutpd  cutpd 0 0
vcutcp  cutcp 0 0
* 0.65 V is over the injection limit at every corner, so the injector is cut
vcutgn  cutgn 0 0.65
vcutr   cutr  0 0

* ------------------------------------------------------------------------------
* Core running
* ------------------------------------------------------------------------------
xrun    vdd 0 runpd rung runcp rungn runr rung gb_startup
vrunpd  runpd 0 0
vrung   rung  0 {vdd - 1.27}
vruncp  runcp 0 {vdd - 1.15}
* 0.5 V is near vgn's operating point with the core running
vrungn  rungn 0 0.5
vrunr   runr  0 0

.control
set num_threads=1
save offgn cutgn rungn xrun.kick voffgn#branch vcutgn#branch vrungn#branch

* The running copy starts from an operating point that may have failed, so
* the transient is long enough for kick to settle from either rail.
tran 0.5u 400u

* sentinels, because a failed meas keeps the old value
let inject = -1
let cut = -1
let leak = -1
let kick_early = -1
let kick_late = -1
meas tran inject avg i(voffgn) from=380u to=400u >> meas.log
meas tran cut avg i(vcutgn) from=380u to=400u >> meas.log
meas tran leak avg i(vrungn) from=380u to=400u >> meas.log
meas tran kick_early find v(xrun.kick) at=300u >> meas.log
meas tran kick_late find v(xrun.kick) at=400u >> meas.log
if inject = -1 or cut = -1 or leak = -1 or kick_early = -1 or kick_late = -1
  echo "a measure failed: no injector figures"
  quit 1
end

* kick must have stopped moving before the leak is read
let kick_drift = abs(kick_late - kick_early)
echo "kick: $&kick_late V, drift over the last 100 us $&kick_drift V"
if kick_drift > 1e-3
  echo "kick has not settled: no off current figure"
  quit 1
end

let inject_ua = inject * 1e6
let cut_na = cut * 1e9
let off_na = leak * 1e9
echo "inject_ua = $&inject_ua"
echo "cut_na = $&cut_na"
echo "off_na = $&off_na"
.endc
.end

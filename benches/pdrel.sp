* pdrel: power-down released with the supply up
* ------------------------------------------------------------------------------
* pdrel.sp   Settling and start-up current after pd release
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=1u tramp=10u pdhigh={vdd} trelease=60u tpulse=1 pulse_width=1u
.param tevent={trelease} twake={trelease} tstop={trelease+150u}
.include fixture.spice
.include settle.spice

* supply current with pd held high, before the release
.control
let ipins = i(vvdd_meter) + i(vsu_meter)
meas tran ipd avg ipins from=50u to=59u >> meas.log
let pd_current_na = ipd * 1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end

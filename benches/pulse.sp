* pulse: short power-down pulse from the settled running state
* ------------------------------------------------------------------------------
* pulse.sp   Settling after a 1 us pd pulse
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=1u tramp=10u pdhigh=0 trelease=1u tpulse=100u pulse_width=1u
.param tevent={tpulse+pulse_width} twake={tpulse+pulse_width} tstop={tpulse+pulse_width+150u}
.include fixture.spice
.include settle.spice
.end

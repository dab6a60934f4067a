* ramp: supply ramped from zero, settling after the ramp ends
* ------------------------------------------------------------------------------
* ramp.sp   Settling and start-up current after a supply ramp
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=5u tramp=10u pdhigh=0 trelease=1u tpulse=1 pulse_width=1u
.param tevent={tstart+tramp} twake={tstart} tstop={tstart+tramp+150u}
.include fixture.spice
.include settle.spice
.end

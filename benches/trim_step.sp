* trim_step: trim code stepped to its complement from the settled running state
* ------------------------------------------------------------------------------
* trim_step.sp   Settling after a step of every trim pin
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=1u tramp=10u pdhigh=0 trelease=1u tpulse=1 pulse_width=1u
.include fixture.spice
.param trim_flip=100u
.param tevent={trim_flip} twake={trim_flip} tstop={trim_flip+150u}
.include settle.spice
.end

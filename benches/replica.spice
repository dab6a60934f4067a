* ------------------------------------------------------------------------------
* replica.spice   Whole circuit with the gm*R replica on isrc0
* ------------------------------------------------------------------------------

* The default reltol of 1e-3 left the replica's operating point up to 1% off
* its own drain current in weak inversion, and gm*R moved with the netlist.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

* steady supply, pd low
vsupply supply 0 {vdd}
rsupply supply vdd 10
vpd     pd 0 0
.include trim_pins.spice
vload   vload 0 {vdd}

xdut vdd 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 granite_bias
xl_isnk0 isnk0 vload sink_load
xl_isnk1 isnk1 vload sink_load
xl_isnk2 isnk2 vload sink_load
xl_isnk3 isnk3 vload sink_load
xl_isnk4 isnk4 vload sink_load
xl_isnk5 isnk5 vload sink_load
xl_isnk6 isnk6 vload sink_load
xl_isnk7 isnk7 vload sink_load
xl_isrc1 isrc1 source_load
xl_isrc2 isrc2 source_load
xl_isrc3 isrc3 source_load

* ------------------------------------------------------------------------------
* Replica on isrc0
* ------------------------------------------------------------------------------
* The replica must have the M1 unit's size in gb_core. Its drain is held at
* 0.9 V, and a servo of 1 V/uA moves its gate until it carries the isrc0
* current to within 0.1%. The 1 Gohm and 1 F filter opens the servo at the
* 1 kHz of the gm measurement but leaves a plain DC solution for the operating
* point, which an integrator alone did not give at every corner.
cwire isrc0 0 2p
vmsrc isrc0 drep 0
vhold drep 0 0.9
hservo servo_set bias vhold 1e9
vbias  bias 0 0.45
rservo servo_set servo 1g
cservo servo 0 1
vac   gate servo dc 0 ac 1
xrep  drep gate 0 0 sky130_fd_pr__nfet_01v8 w=176 l=1 nf=8 ad=25.52 as=31.9 pd=90.32 ps=112.9
.nodeset v(servo)=0.45

* ------------------------------------------------------------------------------
* R on a second resistor at 1 uA, with the loop's code
* ------------------------------------------------------------------------------
ir 0 rtop 1u
xr2 rtop 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 gb_rdeg

* ------------------------------------------------------------------------------
* replica.spice   Whole circuit, gm*R of the replica and its bias
* ------------------------------------------------------------------------------

* The replica and the second resistor are those of the gmr bench, so the
* transistor figure here is the one the gm_r rows judge.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

* steady supply, pd low
vsupply supply 0 {vdd}
rsupply supply vdd 10
vpd     pd 0 0
vload   vload 0 {vdd}

xdut vdd 0 vdd pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 granite_bias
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

* replica of the M1 unit on isrc0, drain at 0.9 V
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

* second resistor at 1 uA
ir 0 rtop 1u
xr2 rtop 0 gb_rdeg

.control
op
let irep = i(vmsrc)
let iservo = i(vhold)
let resistance = v(rtop) / 1e-6
if irep < 0.5e-6
  echo "dead operating point: no replica figures"
  quit 1
end
if abs(iservo) > 1e-3 * irep
  echo "servo not settled: no replica figures"
  quit 1
end

* bias of the core for the block benches
let op_vgn = v(xdut.vgn)
let op_da = v(xdut.da)
let op_vg = v(xdut.vg)
let op_vcp = v(xdut.vcp)
let op_vr = v(xdut.vr)
let loop_offset_mv = (v(xdut.da) - v(xdut.vg)) * 1000
echo "op_vgn = $&op_vgn"
echo "op_da = $&op_da"
echo "op_vg = $&op_vg"
echo "op_vcp = $&op_vcp"
echo "op_vr = $&op_vr"
echo "loop_offset_mv = $&loop_offset_mv"
echo "replica_current = $&irep"
echo "resistance_second = $&resistance"
set resistance_text = "$&resistance"

ac lin 1 1k 1k
let gm = abs(i(vhold))
let gm_r = gm * $resistance_text
echo "replica_gm = $&gm"
echo "gm_r_transistors = $&gm_r"
echo "deck_done = 1"
.endc

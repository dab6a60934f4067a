* ------------------------------------------------------------------------------
* transistors.spice   gm*R of the replica on transistors, and its bias
* ------------------------------------------------------------------------------

* The circuit is the gmr bench's, so the transistor figure here is the one
* that the gm_r rows judge.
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
echo "deck_temp = $&v(deck_temp)"
echo "deck_vdd = $&v(supply)"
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

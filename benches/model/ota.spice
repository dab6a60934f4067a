* ------------------------------------------------------------------------------
* ota.spice   Offset and noise of gb_ota in unity feedback
* ------------------------------------------------------------------------------

* The inputs sit at the core's common mode, which is vg, and the tail gate
* is on vg as in the core. The output drives the inverting input.
vsupply vdd 0 {vdd}
vpd     pd  0 0
vcm     cm  0 dc {op_vg} ac 1
xota vdd 0 pd cm out out cm gb_ota
cload out 0 2p

* The core holds the output at vgn and not at vg, and the OTA's gain is only
* 20 to 30, so the offset moves with the output level. A second copy feeds
* back through a level shift that puts its output at the operating vgn.
vsupply_shift vdd_shift 0 {vdd}
vshift inn_shift out_shift {op_vg - op_vgn}
xota_shift vdd_shift 0 pd cm inn_shift out_shift cm gb_ota
cload_shift out_shift 0 2p

.control
op
let tail_ua = -i(vsupply) * 1e6
if tail_ua < 0.05
  echo "tail is off: no offset figure"
  quit 1
end
let offset_mv = (v(cm) - v(out)) * 1000
let loop_offset_mv = (v(cm) - v(inn_shift)) * 1000
echo "ota_offset_mv = $&offset_mv"
echo "ota_loop_offset_mv = $&loop_offset_mv"
echo "ota_tail_ua = $&tail_ua"
echo "deck_temp = $&v(deck_temp)"
echo "deck_vdd = $&v(vdd)"

noise v(out_shift) vcm dec 10 100 1meg
setplot previous
wrdata ota_noise.txt onoise_spectrum
echo "deck_done = 1"
.endc

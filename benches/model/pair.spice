* ------------------------------------------------------------------------------
* pair.spice   I-V and noise of the core pair of gb_core
* ------------------------------------------------------------------------------

* vcp 0.3 V above vdd turns the cascodes off, so the held drains carry the
* pair alone. With vcp at vdd the lvt cascode's leakage into da read as 1% of
* M1's current at ff_hot.
* Both drains sit at the operating vg, so the OTA's offset stays out of the
* I-V and the model adds it as a perturbation.
vsupply vdd 0 {vdd}
xpair vdd 0 0 gn pda pvg pcp pvr gb_core
vpcp   pcp 0 {vdd + 0.3}
vgn    gn  0 dc {op_vgn} ac 1
vpda   pda 0 {op_vg}
vpvg   pvg 0 {op_vg}
vmeter pvr 0 0
hm1 sense_m1 0 vpda 1
hm2 sense_m2 0 vmeter 1

.control

* M1 unit I-V at each temperature
let sweep_low = $op_vgn - 0.25
let sweep_high = $op_vgn + 0.2
foreach t -40 -15 10 27 35 60 85 $corner_temp
  option temp=$t
  dc vgn $&sweep_low $&sweep_high 0.002
  let m1_current = -i(vpda)
  wrdata pair_iv_$t m1_current
end

* back to the corner temperature
option temp=$corner_temp
op
let m1 = -i(vpda)
let m2 = i(vmeter)
if m1 < 1e-9 or m2 < 1e-9
  echo "pair does not conduct: no pair figures"
  quit 1
end
let pair_ratio = m2 / m1
echo "pair_ratio = $&pair_ratio"
echo "deck_temp = $&v(deck_temp)"
echo "deck_vdd = $&v(vdd)"
set m1_text = "$&m1"

* M2 against M1 at equal Vgs, M2's source at the operating vr. A body that
* is not on its source, or a unit that does not conduct, shows here.
let m1_gate = $op_vgn - $op_vr
set m1_gate_text = "$&m1_gate"
alter vmeter dc = $op_vr
op
set m2_text = "$&i(vmeter)"
alter vmeter dc = 0
alter vgn dc = $m1_gate_text
op
let pair_ratio_at_vr = $m2_text / (-i(vpda))
echo "pair_ratio_at_vr = $&pair_ratio_at_vr"
alter vgn dc = $op_vgn

* drain sensitivity of M1, from a 50 mV step of its drain
let drain_high = $op_vg + 0.05
set drain_high_text = "$&drain_high"
alter vpda dc = $drain_high_text
op
let drain_ratio = -i(vpda) / $m1_text
echo "m1_drain_ratio_50mv = $&drain_ratio"
alter vpda dc = $op_vg

* gate-referred noise of M1 and of M2
noise v(sense_m1) vgn dec 10 100 1meg
setplot previous
wrdata pair_noise_m1.txt inoise_spectrum
noise v(sense_m2) vgn dec 10 100 1meg
setplot previous
wrdata pair_noise_m2.txt inoise_spectrum
echo "deck_done = 1"
.endc

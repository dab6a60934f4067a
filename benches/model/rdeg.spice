* ------------------------------------------------------------------------------
* rdeg.spice   Resistance and noise of gb_rdeg at 1 uA
* ------------------------------------------------------------------------------
ir 0 rtop dc 1u ac 1
vrdeg_supply rdeg_vdd 0 {vdd}
xr rtop 0 rdeg_vdd 0 0 0 0 0 0 gb_rdeg

.control

* resistance at each temperature
foreach t -40 -15 10 27 35 60 85
  option temp=$t
  op
  let resistance = v(rtop) / 1e-6
  echo "$t $&resistance" >> rdeg_temperature.txt
end

* at the corner
option temp=$corner_temp
op
let resistance = v(rtop) / 1e-6
echo "resistance = $&resistance"
noise v(rtop) ir dec 10 100 1meg
setplot previous
wrdata rdeg_noise.txt onoise_spectrum
echo "deck_done = 1"
.endc

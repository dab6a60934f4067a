* ------------------------------------------------------------------------------
* rdeg.spice   Resistance of gb_rdeg over temperature and code
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
ir 0 rtop dc 1u ac 1
xr rtop 0 supply trim0 trim1 trim2 trim3 trim4 trim5 gb_rdeg

* pins through 1 kOhm, all low until the code sweep
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 0
vtrim4 trim4_drive 0 0
vtrim5 trim5_drive 0 0
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k

.control

* The code counter lives in the constant plot, made before the first
* analysis, so every later plot still sees it.
let code = -32

* resistance at each temperature, code 0
foreach t -40 -15 10 27 35 60 85
  option temp=$t
  op
  let resistance = v(rtop) / 1e-6
  echo "$t $&resistance" >> rdeg_temperature.txt
end

* at the corner, code 0
option temp=$corner_temp
op
let resistance = v(rtop) / 1e-6
echo "resistance = $&resistance"
echo "deck_temp = $&v(deck_temp)"
echo "deck_vdd = $&v(supply)"
set level_text = "$&v(supply)"
noise v(rtop) ir dec 10 100 1meg
setplot previous
wrdata rdeg_noise.txt onoise_spectrum

* every code at the corner, two's complement on trim5..trim0
while code < 32
  let word = code + 64
  foreach k 0 1 2 3 4 5
    let pin = $level_text * (floor(word / 2^$k) - 2 * floor(word / 2^($k + 1)))
    alter vtrim$k dc = $&pin
  end
  op
  let resistance = v(rtop) / 1e-6
  echo "$&code $&resistance" >> rdeg_codes.txt
  let code = code + 1
end
echo "deck_done = 1"
.endc

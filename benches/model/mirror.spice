* ------------------------------------------------------------------------------
* mirror.spice   Mirror error, output copies and their noise
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* core mirror with the pair off, both drains at the operating da
xmirror vdd 0 0 0 mda mvg mcp 0 gb_core
vmda   mda 0 {op_da}
vmvg   mvg 0 dc {op_vg} ac 1
vmcp   mcp 0 {op_vcp}
hmain sense_main 0 vmda 1

* distribution on the same gate lines, outputs held at 0.9 V
xdist vdd 0 0 mvg dgn mcp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 gb_dist
vdgn  dgn 0 {op_vgn}
vsnk0 isnk0 0 0.9
vsnk1 isnk1 0 0.9
vsnk2 isnk2 0 0.9
vsnk3 isnk3 0 0.9
vsnk4 isnk4 0 0.9
vsnk5 isnk5 0 0.9
vsnk6 isnk6 0 0.9
vsnk7 isnk7 0 0.9
vsrc0 isrc0 0 0.9
vsrc1 isrc1 0 0.9
vsrc2 isrc2 0 0.9
vsrc3 isrc3 0 0.9
hsrc sense_src 0 vsrc0 1
hsnk sense_snk 0 vsnk0 1

* lone sink main at 1 uA, diode-connected
isinkmain vdd gsink 1u
xsinkmain gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
op
let main_a = i(vmda)
let main_b = i(vmvg)
if main_a < 1e-8 or main_b < 1e-8
  echo "mirror branches do not conduct: no mirror figures"
  quit 1
end
let mirror_ratio = main_a / main_b
echo "mirror_ratio = $&mirror_ratio"
echo "deck_temp = $&v(deck_temp)"
echo "deck_vdd = $&v(vdd)"
echo "main_current = $&main_b"
let copy_isnk0 = abs(i(vsnk0)) / main_b
let copy_isnk1 = abs(i(vsnk1)) / main_b
let copy_isnk2 = abs(i(vsnk2)) / main_b
let copy_isnk3 = abs(i(vsnk3)) / main_b
let copy_isnk4 = abs(i(vsnk4)) / main_b
let copy_isnk5 = abs(i(vsnk5)) / main_b
let copy_isnk6 = abs(i(vsnk6)) / main_b
let copy_isnk7 = abs(i(vsnk7)) / main_b
let copy_isrc0 = abs(i(vsrc0)) / main_b
let copy_isrc1 = abs(i(vsrc1)) / main_b
let copy_isrc2 = abs(i(vsrc2)) / main_b
let copy_isrc3 = abs(i(vsrc3)) / main_b
echo "copy_isnk0 = $&copy_isnk0"
echo "copy_isnk1 = $&copy_isnk1"
echo "copy_isnk2 = $&copy_isnk2"
echo "copy_isnk3 = $&copy_isnk3"
echo "copy_isnk4 = $&copy_isnk4"
echo "copy_isnk5 = $&copy_isnk5"
echo "copy_isnk6 = $&copy_isnk6"
echo "copy_isnk7 = $&copy_isnk7"
echo "copy_isrc0 = $&copy_isrc0"
echo "copy_isrc1 = $&copy_isrc1"
echo "copy_isrc2 = $&copy_isrc2"
echo "copy_isrc3 = $&copy_isrc3"
let source_current = abs(i(vsrc0))
let sink_current = abs(i(vsnk0))
echo "source_current = $&source_current"
echo "sink_current = $&sink_current"

* gm/I of the main unit, from 1 mV either side of vg
let vg_low = $op_vg - 1e-3
let vg_high = $op_vg + 1e-3
set vg_low_text = "$&vg_low"
set vg_high_text = "$&vg_high"
alter vmvg dc = $vg_low_text
op
set main_low_text = "$&i(vmda)"
alter vmvg dc = $vg_high_text
op
let main_gm_over_i = ln($main_low_text / i(vmda)) / 2e-3
echo "main_gm_over_i = $&main_gm_over_i"
alter vmvg dc = $op_vg

* gm/I of the sink main, from 1% either side of 1 uA
alter isinkmain dc = 0.99u
op
set gate_low_text = "$&v(gsink)"
alter isinkmain dc = 1.01u
op
let sink_gm_over_i = ln(1.01 / 0.99) / (v(gsink) - $gate_low_text)
echo "sink_gm_over_i = $&sink_gm_over_i"
alter isinkmain dc = 1u

* noise with the gate line held: main A referred to vg, and the copies
noise v(sense_main) vmvg dec 10 100 1meg
setplot previous
wrdata mirror_noise_main.txt inoise_spectrum
noise v(sense_src) vmvg dec 10 100 1meg
setplot previous
wrdata mirror_noise_source.txt onoise_spectrum
noise v(sense_snk) vmvg dec 10 100 1meg
setplot previous
wrdata mirror_noise_sink.txt onoise_spectrum
echo "deck_done = 1"
.endc

* ------------------------------------------------------------------------------
* gb_ota.spice   PMOS-input five-transistor OTA of the core loop
* ------------------------------------------------------------------------------

.subckt gb_ota vdd vss pd inp inn out vg

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
xtail   tail vg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3   l=20 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 0.34 uA at tt, 0.1 V/us on Cc at ss_cold
xinp    mir  inp  tail vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ weak inversion at 0.15 uA, AABBBBAA, n-well on vdd
xinn    out  inn  tail vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
xloadd  mir  mir  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2  nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ lvt, keeps the input devices out of triode with da near vss
xloado  out  mir  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2  nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xpdout  out  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=20  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Release clamp
* ------------------------------------------------------------------------------

* The tail device turns on at release while the input pair is still off, and
* its channel charge drove tail below vss. The clamp conducts only while the
* injector holds out (vgn) up and tail is near vss.
xclamp  vdd  out  tail vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends gb_ota

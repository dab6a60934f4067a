* ------------------------------------------------------------------------------
* gb_ota.spice   PMOS-input five-transistor OTA of the core loop
* ------------------------------------------------------------------------------

.subckt gb_ota vdd vss pd inp inn out vg

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
xtail   tail vg   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 0.3 of the main unit
xinp    mir  inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=8   l=1  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion at 0.15 uA
xinn    out  inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=8   l=1  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion at 0.15 uA

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
xloadd  mir  mir  vss  vss  sky130_fd_pr__nfet_01v8     w=10  l=2  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ Vgs near vgn, low systematic offset
xloado  out  mir  vss  vss  sky130_fd_pr__nfet_01v8     w=10  l=2  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ Vgs near vgn, low systematic offset

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xpdout  out  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.5 ad=0.29 as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Wire capacitance
* ------------------------------------------------------------------------------
cwtail  tail vss  5f   $ tail to pair sources and n-well
cwmir   mir  vss  5f   $ mirror gates

.ends gb_ota

* ------------------------------------------------------------------------------
* gb_core.spice   Constant-gm core pair and cascoded PMOS mirror
* ------------------------------------------------------------------------------

.subckt gb_core vdd vss pd vgn da vg vcp vr

* ------------------------------------------------------------------------------
* Mirror mains and cascodes
* ------------------------------------------------------------------------------
xmaina  sa  vg  vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ main unit, four 2 um fingers, 160 um2
xcasa   da  vcp sa  vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ Vsg 0.7 V at ss_cold
xmainb  sb  vg  vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ main unit
xcasb   vg  vcp sb  vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58

* At pd release and after a fast ramp the mains turn on while their
* cascodes are still off, and the mains' channel charge drove sa and sb
* volts below vss. The clamps conduct only while the injector holds vgn up
* and the net is near vss. In operation their gate sits a volt below their
* source.
xclampa vdd vgn sa  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ release clamp
xclampb vdd vgn sb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Core pair
* ------------------------------------------------------------------------------
xm1     da  vgn vss vss sky130_fd_pr__nfet_01v8 w=176 l=1 nf=8 ad=25.52 as=31.9 pd=90.32 ps=112.9  $ eight 22 um fingers, 176 um2, gm.R centred at tt

* M2 sits in an isolated p-well with its body on vr
xm2a    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=176 l=1 nf=8 ad=25.52 as=31.9 pd=90.32 ps=112.9  $ M1 unit
xm2b    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=176 l=1 nf=8 ad=25.52 as=31.9 pd=90.32 ps=112.9  $ M1 unit
xm2c    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=176 l=1 nf=8 ad=25.52 as=31.9 pd=90.32 ps=112.9  $ M1 unit
xm2d    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=176 l=1 nf=8 ad=25.52 as=31.9 pd=90.32 ps=112.9  $ M1 unit

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* MIM units stay within the generator's 30 um
xcc1    da  vgn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3  $ Cc 2.0 pF in two units, slew above 0.1 V/us at ss_cold
xcc2    da  vgn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcvg1   vdd vg  sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ about 5 pF in four units
xcvg2   vdd vg  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvg3   vdd vg  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvg4   vdd vg  sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xinvp   pdb pd  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn   pdb pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvg   vg  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* da has no switch of its own. In power-down the start-up's join holds it a
* threshold below vg.
xpdvgn  vgn pd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends gb_core

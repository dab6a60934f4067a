* ------------------------------------------------------------------------------
* gb_core.spice   Constant-gm core pair and cascoded PMOS mirror
* ------------------------------------------------------------------------------

.subckt gb_core vdd vss pd vgn da vg vcp vr

* ------------------------------------------------------------------------------
* Mirror mains and cascodes
* ------------------------------------------------------------------------------
xmaina  sa  vg  vdd vdd sky130_fd_pr__pfet_01v8     w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ shared main unit, 80 um2
xcasa   da  vcp sa  vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ Vsg about 0.7 V at ss_cold
xmainb  sb  vg  vdd vdd sky130_fd_pr__pfet_01v8     w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ shared main unit, 80 um2
xcasb   vg  vcp sb  vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ Vsg about 0.7 V at ss_cold

* ------------------------------------------------------------------------------
* Core pair
* ------------------------------------------------------------------------------
xm1     da  vgn vss vss sky130_fd_pr__nfet_01v8 w=88 l=2 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7  $ gm.R centred at tt, 176 um2

* M2 sits in an isolated p-well with its body on vr
xm2a    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=88 l=2 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7  $ M1 unit
xm2b    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=88 l=2 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7  $ M1 unit
xm2c    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=88 l=2 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7  $ M1 unit
xm2d    vg  vgn vr  vr  sky130_fd_pr__nfet_01v8 w=88 l=2 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7  $ M1 unit

* Isolated well junctions (p-well 40 x 24 on vr, deep n-well 46 x 30 on vdd)
* stand in as their capacitance. The kit's pw2dn and ps2dn cards divide
* rs = 9e-10 by the area in square microns, and that 1e-12 ohm resistor breaks
* the operating point and the transient on vr. The wells bench holds the kit
* junctions alone at this size (264 fF and 144 fF, 2 pA at tt).
cjpw    vr  vdd 264f  $ p-well to deep n-well, pw2dn at 960 um2
cjdnw   vss vdd 144f  $ deep n-well to substrate, ps2dn at 1380 um2

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
xcc     da  vgn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ Cc 2.0 pF, slew above 0.1 V/us at ss_cold
xcvg    vdd vg  sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ about 5 pF

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xinvp   pdb pd  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn   pdb pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvg   vg  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdda   da  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvgn  vgn pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Wire capacitance
* ------------------------------------------------------------------------------
cwsa    sa  vss 5f    $ main to cascode strap
cwsb    sb  vss 5f    $ main to cascode strap
cwda    da  vss 20f   $ da across the pair to Cc
cwvg    vg  vss 30f   $ gate line over the mirror
cwvgn   vgn vss 30f   $ gate line over the pair
cwvr    vr  vss 10f   $ M2 sources to the resistor
cwpdb   pdb vss 5f    $ switch gates

.ends gb_core

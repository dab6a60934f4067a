* ------------------------------------------------------------------------------
* gb_rdeg.spice   Degeneration resistor with its six-bit trim
* ------------------------------------------------------------------------------

* R = R_T - v*LSB for the two's-complement code v on trim5..trim0, with
* R_T = 53.07 kOhm and LSB = 361 Ohm (0.68%) at tt. All pins low is R_T.
.subckt gb_rdeg vr vss vdd trim0 trim1 trim2 trim3 trim4 trim5

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------

* Every unit is the same res_high_po of 1444 Ohm at tt, four LSB, so the
* segments are exact multiples and scale with the fixed part over process and
* temperature. The trim part sits at the vss end, where the switches' channel
* charge finds the lowest impedance.
xf1      vr    n1    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06  $ 29 units, 41.9 kOhm
xf2      n1    n2    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf3      n2    n3    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf4      n3    n4    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf5      n4    n5    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf6      n5    n6    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf7      n6    n7    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf8      n7    n8    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf9      n8    n9    vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf10     n9    n10   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf11     n10   n11   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf12     n11   n12   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf13     n12   n13   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf14     n13   n14   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf15     n14   n15   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf16     n15   n16   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf17     n16   n17   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf18     n17   n18   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf19     n18   n19   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf20     n19   n20   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf21     n20   n21   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf22     n21   n22   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf23     n22   n23   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf24     n23   n24   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf25     n24   n25   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf26     n25   n26   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf27     n26   n27   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf28     n27   n28   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xf29     n28   seg5  vss   sky130_fd_pr__res_high_po w=1.41 l=5.06

xs5_1    seg5  n29   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06  $ 32 LSB, eight in series
xs5_2    n29   n30   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs5_3    n30   n31   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs5_4    n31   n32   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs5_5    n32   n33   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs5_6    n33   n34   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs5_7    n34   n35   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs5_8    n35   seg4  vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs4_1    seg4  n36   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06  $ 16 LSB
xs4_2    n36   n37   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs4_3    n37   n38   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs4_4    n38   seg3  vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs3_1    seg3  n39   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06  $ 8 LSB
xs3_2    n39   seg2  vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs2_1    seg2  seg1  vss   sky130_fd_pr__res_high_po w=1.41 l=5.06  $ 4 LSB, one unit
xs1_1    seg1  seg0  vss   sky130_fd_pr__res_high_po w=1.41 l=5.06  $ 2 LSB, two in parallel
xs1_2    seg1  seg0  vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs0_1    seg0  vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06  $ 1 LSB, four in parallel
xs0_2    seg0  vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs0_3    seg0  vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xs0_4    seg0  vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06

* end dummies of the two rows
xdum1    vss   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xdum2    vss   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xdum3    vss   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06
xdum4    vss   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=5.06

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* Six equal switches, so that each step loses no share of its segment. At ss,
* 85 C and 1.62 V each reads 13.3 Ohm, and the -1 to 0 carry, where all six
* change and four on-resistances stay in the string, is 0.17 LSB off.
* Off, they leak a few pA at ff_hot.
xsw5     seg5  gate5 seg4  vss   sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=11.6  as=14.5  pd=42.32 ps=52.9
xsw4     seg4  gate4 seg3  vss   sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=11.6  as=14.5  pd=42.32 ps=52.9
xsw3     seg3  gate3 seg2  vss   sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=11.6  as=14.5  pd=42.32 ps=52.9
xsw2     seg2  gate2 seg1  vss   sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=11.6  as=14.5  pd=42.32 ps=52.9
xsw1     seg1  gate1 seg0  vss   sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=11.6  as=14.5  pd=42.32 ps=52.9
xsw0     seg0  gate0 vss   vss   sky130_fd_pr__nfet_01v8     w=80   l=0.15 nf=8 ad=11.6  as=14.5  pd=42.32 ps=52.9

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------

* Each switch gate carries a 10 um MIM to vss and is driven by a weak
* inverter, so that its edge lasts 90 to 300 ns and the switches' channel
* charge leaves the string gently. The MIM also takes the channel charge of
* the weak inverter, which drove the gate 0.6 V past the rails with 20 um
* devices and no capacitor. The driver has no stacked devices, because the
* node between two long devices floated volts past the rails. The first
* stage is 1 um long so that its pfet does not leak 37 nA at ff_hot with
* its pin high. trim0..4 close their switches when high, and trim5 bypasses
* the 32-LSB segment when low, through one inversion more.
xinp0    inv0  trim0 vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn0    inv0  trim0 vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowp0  gate0 inv0  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslown0  gate0 inv0  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgate0  gate0 vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xinp1    inv1  trim1 vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn1    inv1  trim1 vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowp1  gate1 inv1  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslown1  gate1 inv1  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgate1  gate1 vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xinp2    inv2  trim2 vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn2    inv2  trim2 vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowp2  gate2 inv2  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslown2  gate2 inv2  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgate2  gate2 vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xinp3    inv3  trim3 vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn3    inv3  trim3 vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowp3  gate3 inv3  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslown3  gate3 inv3  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgate3  gate3 vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xinp4    inv4  trim4 vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn4    inv4  trim4 vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowp4  gate4 inv4  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslown4  gate4 inv4  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgate4  gate4 vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xinp5    inv5  trim5 vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn5    inv5  trim5 vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp5   buf5  inv5  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufn5   buf5  inv5  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowp5  gate5 buf5  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
xslown5  gate5 buf5  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgate5  gate5 vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends gb_rdeg

============================
Granite-bias design failures
============================

Each note gives a failure met while the circuit was designed, its cause and
the fix. Figures come from the schematic unless a note says otherwise.

1. Core loop
============

1.1 Kit well diodes break the solver
------------------------------------

The kit's pw2dn and ps2dn cards divide a series resistance of 9e-10 ohm by
the junction area in square microns, which leaves about 1e-12 ohm in series
with the p-well junction of M2. On the high-impedance vr node this made the
operating point singular, or let up to 0.75 uA appear from nowhere into vr
(gm*R then read 1.27 in place of 1.345), and larger pieces stopped the
transient with a timestep too small. Splitting the junction, gear
integration, KLU, rshunt and tighter tolerances did not help. A copy of the
card without rs was the only change that cured it, which places the cause.
gb_core now carries the two junctions as their capacitance, and the wells
bench holds the kit diodes alone at the planned size. The item stays open in
signoff/pending.

1.2 R too small for the kit's slope factor
------------------------------------------

A resistor of 48 kOhm gave 1.16 to 1.18 uA at tt, because the slope factor of
nfet_01v8 in this bias is about 1.55 (vr = 55.6 mV at 1 uA) and not the 1.34
that 48 kOhm assumes. R became
eight units of res_high_po (1.41 x 29 um), 55.65 kOhm at tt, and was
shortened again after the M1 unit changed (note 5.10).

1.3 gm*R centre out of reach by M1's width
------------------------------------------

At L = 2 um the typical gm*R sits at 1.344, inside the 1.3378 to 1.3655
window but below its 1.352 centre. Widening M1 to 120 um moved it only to
1.348, so the inversion level is not the lever there. M1 stayed at 88 um
(176 um2) until L was found to be the lever (note 5.5).

1.4 OTA tail and Cc out of their budgets
----------------------------------------

A tail of W = 1.5 um gave 0.38 uA at tt, above the 0.25 to 0.35 uA band, and
a Cc of 2.5 pF slewed at 0.09 V/us at ss_cold. The tail is now 1.2 um wide
and Cc is 2.0 pF, which gives 0.105 V/us at ss_cold. The tail still follows
the core current and reaches 0.43 uA at ff_hot.

1.5 Start-up kick released too early
------------------------------------

A bench kick of 2 us let the loop die again, because the OTA tail sits on vg
and is off while vg is near vdd. The kick must hold until core current
flows, which is what gb_startup senses.

2. Start-up
===========

2.1 No long nfet for a 20 nA pull-down
--------------------------------------

The models stop at L = 20 um, and one nfet_01v8 of 0.42/20 with its gate at
vdd conducts 3.4 uA at tt, so a pull-down of 20 nA from a gate on vdd_su
would need about 170 devices in series. The pull-down gate is on vg
instead, with six 0.5/20 devices in series. It is strong while the core is
off (vg near vdd) and falls below the sense current once the core runs.
On that first circuit the vdd_su current after start-up was 0.01 to 12 nA.

2.2 Narrow stack fails the operating point
------------------------------------------

Two nfet_01v8 of 0.42/20 in series made the operating point singular at
ss_cold. W = 0.5 um converges, so every stacked device is 0.5 um wide.

2.3 Sense ratio from W/L
------------------------

Two 0.5/16 pfets in series gave 90 nA at 1 uA of main current, 1/11 and not
the 1/20 that W/L predicts, because narrow pfets carry more than their ratio.
The sense stack was sized by simulation (three 0.5/20 devices, 48 nA at tt).

3. Distribution
===============

3.1 vcp held low by a leak in power-down
----------------------------------------

The vcn feed pfet first shared the switched top node of the vcp level-shift
diode. In power-down, vcn (pulled to vdd) drove current backwards through
the feed and the diode into the vcp pull-down, which left vcp at 16 mV and
vcn at 1.73 V. The feed now takes its source straight from vdd, which also
helps to hold vcn high in power-down.

3.2 Sink mismatch over its budget
---------------------------------

The first sink main, W/L = 6/15 (90 um2, gm/I about 13 /V), gave about 0.65%
of reference-to-sink mismatch against a 0.5% budget. The main is now 6/20
(120 um2, gm/I about 11.5 /V), which measured about 0.49% in 30 seeds at tt
on a stand-in core.

3.3 vcp level shift too shallow
-------------------------------

A 4/2 pfet diode left the source mains 0.35 V of source-drain voltage at
ss_cold. L = 4 gives 0.38 to 0.52 V over the three corners.

3.4 No nfet model beyond L = 20 um
----------------------------------

nfet_01v8 has no model bin beyond L = 20.2 um, so L = 30 stops ngspice with
"could not find a valid modelname". Long devices are kept at L = 20 or less.

4. Benches
==========

4.1 Loop variables in vector names
----------------------------------

ngspice does not substitute a control variable inside a vector name such as
i(v.xl_$out.vmeter), so a foreach over the outputs found no vector. The
benches spell out each output.

4.2 meas results read as figures
--------------------------------

meas prints its result as "name = value", which signoff records as a figure.
Every meas in the benches is redirected to meas.log, and the figures are
printed by echo or by the measurement script alone.

4.3 .noise aborts without an ac input
-------------------------------------

The noise bench first stopped with "Too many iterations without
convergence" and no noise plot, although the operating point had converged.
The cause was the input source of .noise, which had no ac value. The supply
source now carries ac 1.

4.4 Measure at the last time point
----------------------------------

A meas at exactly the stop time reported "out of interval". The settling
benches read vcp and vcn 1 us before the end of the run.

4.5 Netlist parameters unseen by the control section
----------------------------------------------------

The settling benches first computed their stop and event times in .control
from tramp and trelease, but a .param value cannot be read there, and the
run stopped. The transient is now a .tran card with parameter expressions,
and two bench sources (mark_event, mark_stop) carry the times into the
control section as node voltages.

4.6 Replica servo for gm*R
--------------------------

A high-gain source that forced the replica's drain to 0.9 V oscillated or
stalled the run. The drain is now held by a plain 0.9 V source, and an
integrator (a current-controlled current source into a 1 F capacitor) moves
the replica's gate until no current enters that source, so the replica
carries exactly the isrc0 current at DC and is left open at the 1 kHz of the
gm measurement. A test keeps the replica's size equal to the M1 unit.

5. Start-up stress and corners
==============================

5.1 da lifted above the supply at pd release
--------------------------------------------

da was preset to vdd in power-down. At release the injector lifts vgn by
about 0.56 V within half a microsecond, and Cc carried that jump into da,
which reached 2.08 V on a 1.62 V supply at ss_cold (pdrel, schematic). da is
now preset to vss by an nfet on pd, so the same jump lifts da towards its
operating level. da now stays within 0.1 V of vss at its lowest and never
rises above vdd.

5.2 kick clamp on vss latched the injector on
---------------------------------------------

A first clamp for kick was an nfet from kick to vss with its gate on vgn.
When the injector lifted vgn, the clamp pulled kick down and held the
injector on, so the circuit settled with 4.1 uA flowing from vdd_su and vcp
at 18 mV (ramp and pdrel at tt and ss_cold). The clamp's source is now vr.
Its gate drive is then M2's, and M2's degeneration keeps it below the sense
current at any core current.

5.3 Fast power-down edges drove kick and vr beyond the rails
------------------------------------------------------------

The first run of the 1 us pd pulse from the running state showed kick 0.50
to 0.76 V above vdd and vr 0.26 to 0.33 V below vss as pd was asserted. vg
jumped to vdd through a short switch and the pull-down stack's channel
charge lifted the floating kick, while vgn fell within nanoseconds and M2's
gate capacitance pulled vr down against R. A reset nfet on pd now holds kick
at vss, and the vgn pull-downs in gb_core and gb_ota are 0.5/20 devices, so
vgn falls over about a microsecond. The worst excursion over the pulse is
now 189.6 mV on the schematic and 154 mV on the extracted leaves (vr at
ff_hot).

5.4 Trapezoidal ringing on the start-up current
-----------------------------------------------

The vdd_su current rang by about 35 nA from one time point to the next with
the trapezoidal rule, and its 10 us average read -1.1 nA at ss_cold on the
pulse bench. The settling benches now integrate with Gear, which reads
0.10 nA there.

5.5 gm*R below the centre of its window
---------------------------------------

With M1 at W/L = 88/2 the typical gm*R was 1.344, 0.6% below the centre
(1.352) of the typical window. Doubling W moved it by 0.0003, so the
inversion level was not the lever. Halving L raised it by about 0.008 on the
replica at 0.9 V of drain voltage. The M1 unit is now 176/1 in eight 22 um
fingers, which keeps 176 um2 of gate for matching and reads gm*R = 1.353 at
tt (gmr, schematic).

5.6 OTA input below its common-mode range after release (fs, 85 C, 1.62 V)
--------------------------------------------------------------------------

At the fs_hot_low crossing, pd release settled in 44.7 us against the 50 us
limit. The injector's overshoot of vgn let M1 pull da to about 20 mV, where
the OTA's tail node sat only 3 mV above the mirror node of its nfet_01v8
load. The input device on da then had no drain voltage, the OTA lost control
of vgn, and the loop crept back over 35 us. The load is now nfet_01v8_lvt
(same W, L and fingers), whose lower gate voltage leaves the input device
its drain voltage with da near vss. The same crossing now settles in 9.9 us,
and the phase margin stays at 74 to 76 degrees.

5.7 Integrator servo of the gm*R replica
----------------------------------------

The replica's gate was moved by a current-controlled current source into a
1 F capacitor. With the lvt load, the operating point at sf_cold_low ended
with the replica gate at 0 V and 165 nA left in the drain source, and the
bench still printed a figure. At tt it read 0.3% above the value of a
solved operating point. The servo is now a finite gain of 1 V/uA behind a
1 Gohm and 1 F filter, which leaves a plain DC solution and opens the loop
at 1 kHz, and the bench refuses a figure when more than 0.1% of the current
is left in the drain source.

5.8 Solver tolerance in the gm*R operating point
------------------------------------------------

With the three smaller leaves extracted, gm*R at ss_cold read 1.3588 against
1.3474 on the schematic, while the operating point was the same to 0.3 mV.
The replica's model current was 0.9% above the current in its drain source,
which only a loose solution allows. The default reltol of 1e-3 stopped the
operating point short of it in weak inversion, at a place that depended on
the netlist. With reltol 1e-5, abstol 1e-14 and vntol 1e-8 in the gmr bench,
the schematic and the extracted leaves agree within 0.3%.

5.9 A dead circuit counted as settled
-------------------------------------

With the injector held off in the schematic and the layout, the circuit
stayed at zero current after pd release, but settle_pd read 15 to 34 us and
the planted fault was not caught. The outputs settled at a few picoamperes,
which the settling measurement accepted as a positive final value. An output
whose final value is below 0.1 uA now counts as dead and unsettled, and the
fault reads 150 us (not settled) at every corner.

5.10 Outputs low after the M1 change
------------------------------------

With the M1 unit at 176/1 the twelve outputs read 0.954 uA at tt, 4.6% low,
because the shorter channel lowers the pair's slope factor and so I*R at a
given R. The resistor units were shortened from 29 to 27.6 um (53 kOhm at
tt), which puts the outputs at 1.0013 uA and leaves gm*R at 1.352.

6. Layout
=========

6.1 Mirror n-well left off vdd
------------------------------

The first extraction of gb_core failed LVS because the n-well and n-tap ring
of the mirror formed a net of their own, with nothing linking the ring to
the vdd rail. A met1 link from the ring's top side to the rail fixed it.

6.2 met1 spacing at the p-tap rings
-----------------------------------

Magic reported 0.13 um of met1 spacing where the via1 pads on the sides of
the p-tap rings met the pads on the end strips of the pair. The met1 around
each via1 is now grown by 0.06 um at the sides and 0.09 um at the ends.

6.3 Stale .mag files read back
------------------------------

A script that ended with writeall left CELL.mag in its folder, and on the
next run load and the device generators read it back and painted the old
geometry under the new, so a removed strap survived a rebuild. Each leaf is
now built in an empty folder of its own (build/layout/CELL.work).

6.4 Offset of the OTA taken at the wrong output level
-----------------------------------------------------

The first offset bench of gb_ota held the output at the input level in unity
feedback. The OTA's gain is only 20 to 30, so the drain mismatch of the load
(out at 0.31 V against the mirror node at 0.54 V at ss_cold) read as +8.6 mV
and -11.4 mV of offset, on the schematic and on the layout alike. The bench
now holds the output at the gate voltage of an M1 unit at 1 uA, where vgn
sits in the core, and a servo on inp finds the offset (1.0 to 3.6 mV with
the lvt load).

6.5 A meas average past the end of the run
------------------------------------------

A meas avg whose window lies past the end of the transient reads 0 with no
error and does not keep its preset, where a find at an absent time fails and
keeps it. The leaf benches therefore check each measure for the sign or
range that it must have.

6.6 Well junctions counted twice
--------------------------------

Extraction of gb_core gives the area capacitance of the isolated wells
(156 fF from M2's p-wells to the deep n-well, 287 fF from M1's p-well and the
deep n-wells to vss), while the top netlist carried stand-ins of 264 fF and
144 fF for the planned wells. The drawn wells are larger (1300 um2 on vr,
391 um2 on vss, 1997 um2 of deep n-well), and the kit diodes give 366 fF
and 378 fF at tt (wells bench). The stand-ins are now the differences, 210 fF
and 91 fF.

6.7 MIM arrays add wiring capacitance
-------------------------------------

Magic counts the met4 over met3 overlap under the MIM arrays of gb_core as
wiring, at 84 aF/um2, which adds about 269 fF from vdd to vg and 110 fF from
da to vgn, some 5% of each capacitor. The top plate probably shields most of
this in silicon, so the extracted loop is slightly pessimistic. The phase
margin falls by 0.45 degrees from the schematic (loop bench).

6.8 Rows on the extracted leaves
--------------------------------

The table compares each row's figure on the schematic with the same bench
on the four extracted leaves (signoff sim with and without --schematic, three
corners, gb_dist as its schematic in both). Every row still holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - gm*R at tt, ss_cold, ff_hot
     - 1.3519, 1.3474, 1.3522
     - 1.3520, 1.3517, 1.3496
   * - Phase margin, worst (ff_hot)
     - 74.51 deg
     - 74.06 deg
   * - Settling after pd release, worst (ss_cold)
     - 14.52 us
     - 15.24 us
   * - Settling after a 10 us ramp, worst (ss_cold)
     - 13.26 us
     - 13.97 us
   * - Rail excursion over the pd pulse, worst (ff_hot)
     - 189.6 mV
     - 154.3 mV
   * - Power-down current, worst (ff_hot)
     - 2.46 nA
     - 2.60 nA
   * - Output at tt
     - 1.0013 uA
     - 1.0013 uA
   * - Sink compliance, worst (ss_cold)
     - 0.095%
     - 0.094%

7. Error model
==============

The figures in this section come from `signoff sim` of the model bench on
the extracted leaves, at the corner that each note names.

7.1 Cascode leakage read as M1 current
--------------------------------------

The pair block first turned the core's cascodes off with vcp at vdd. At
ff_hot the lvt cascode of branch A still leaked into da, which the block
read as 1% less M1 current, so M2 appeared as 4.04 M1 units in place of
3.96 and the model stood 2.07 percentage points above the transistors. vcp
is now held 0.3 V above vdd in that block, and the pair ratio reads 3.96 at
every corner.

7.2 EKV fit over too wide a window
----------------------------------

n and the specific current were first fitted to the M1 unit's I-V over a
decade either side of the branch current. The kit's slope factor is not
constant over that range, so the fit matched the whole window and not the
local slope, and gm*R came out 0.70 to 0.78 points above the transistors
(1.3614 against 1.3520 at tt). The fit now spans the currents that the two
sides of the pair carry, from half of I_B/4 to twice I_B, and the model
stands within 0.5 points at every corner.

7.3 OTA offset at the wrong output level
----------------------------------------

In plain unity feedback the OTA's output sits at vg, 0.33 V above the vgn
that it drives in the core at ff_hot, and with a gain of 20 to 30 the offset
read 17.2 mV. A linear correction by the gain still gave 6.7 mV against the
1.58 mV that the loop shows between da and vg. The block now also runs a
copy whose feedback passes through a level shift, so that its output sits at
the operating vgn, and reads 1.53 mV. Both offsets are printed, and the model
uses the second.

7.4 Vectors lost between analyses
---------------------------------

In ngspice a vector made by let belongs to the plot that was current, so a
value kept from one op was gone after the next op, and a later let failed
with an error while the deck still ran to its end. The block decks now keep
such values in control variables (set) and the command fails on any error
line in the ngspice log.

8. Release and supply rejection
===============================

8.1 Inner nets driven past the rails at release
-----------------------------------------------

The rail rows watched seven named nets. A probe that saved every net of the
four extracted leaves and the gb_dist schematic (ramp and pdrel benches,
before the repair) showed that the nets between each long main and its
cascode float while vg falls, and that the mains' channel charge drove them
far past the rails. The worst excursions were these.

=====================  =================================  ================================
Net                    ff_hot                             ss_cold
=====================  =================================  ================================
feed_mid, src_mid0..3  5.63 V below vss (pdrel)           3.48 V below vss (pdrel)
sense3                 3.73 V below vss (pdrel)           2.54 V below vss (pdrel)
pull1..pull5           4.25 V above vdd (pdrel ramp-up)   4.06 V above vdd (pdrel ramp-up)
snk_mid0..7            0.36 V above vdd (10 us ramp)      1.52 V above vdd (10 us ramp)
sa, sb                 0.45 V below vss (sa, 10 us ramp)  0.99 V below vss (sb, pdrel)
=====================  =================================  ================================

In a trial run (10 us ramp at ff_hot, schematic) a 20 fF capacitor on each
net of the start-up stacks held them within 0.18 V, which places the cause on femtofarad nets under the models' channel
charge. The repair keeps each of these nets defined: a release clamp
(nfet_01v8_lvt 0.42/1 from vdd, gate on vgn) on every PMOS main's drain and
on the OTA tail, a diode clamp to pd on every sink main's drain, the sense
device moved below its lvt switch so that the switch holds their common net
at vdd_su, a four-device pull-down with a 5 x 5 um MIM on each inner net, and
a smaller injector block switch. The figures after the repair are in the
datasheet, from the rail rows over every inner net and every junction.

8.2 Diode clamps conducted in power-down
----------------------------------------

The first clamps were pfet diodes from vdd on the PMOS mains' drains and
nfet diodes to vss on the sink mains' drains. In power-down the cascodes are
on, so both conducted through the cascodes into the outputs, and the pfet
diode on the sense net fought the pull-down, which cut the injector current
to 1.43 uA at ff_hot. A clamp must be off in power-down and in operation and
on only while the node is far from its operating level. The PMOS-side clamps
now take their gate from vgn and the sink-side diodes return to pd.

8.3 Clamps on pdb latched the core
----------------------------------

Clamps from vdd with their gate on pdb were next. At ff_hot the clamps on sa
and sb fed vg through the cascodes, held vg at 0.85 V, and the pull-down on
vg then held the injector on: the top bench settled at 3.9 uA a sink with
770 nA into vdd_su. With the gate on vgn a clamp can only conduct while its
net is within a threshold of vss, so it cannot hold vg up.

8.4 A tail clamp that conducted in operation
--------------------------------------------

The OTA tail sits 0.94 V below vdd at tt, so a clamp from vdd on pdb
conducted into the tail in operation, the tail current rose, and the loop
fell into a relaxation oscillation of about 50 us at tt and ff_hot (phase
margin 25.8 deg at ff_hot). The tail clamp is gated by the OTA output (vgn)
like the mains' clamps.

8.5 OTA tail lost its well capacitance
--------------------------------------

With the input pair's n-well moved from the tail to vdd, the tail net lost
the well's capacitance and fell 1.0 to 1.6 V below vss at release. The tail
clamp above holds it within the rails.

8.6 Pull-down margin with three devices
---------------------------------------

A pull-down of three 0.5/20 devices with a 0.6/20 sense drew 47 nA at
ff_hot and 66 nA at ff, 85 C, 1.98 V with res high, where the sense could
deliver only about 75 nA. Four devices and a 0.8/20 sense give 35 nA and
49 nA there, with the sense at about twice the pull-down. The four-device
stack reaches 247 mV below vss at ss_cold against 208 mV with three, both
inside the 300 mV row (schematic).

8.7 Injector block below the injector
-------------------------------------

Moving the block switch below the injector, so that feed would sit on the
injector's drain, made feed fall 1.45 V below vss at pd assertion at ff_hot,
because kick falls and the injector turns on while the block turns off. The
block stays above the injector and is 0.42/0.35 in place of 1/0.5, which
keeps the lift of feed at pd assertion within the rails.

8.8 Supply rejection with both bypass capacitors on vss
-------------------------------------------------------

With the vcn bypass moved from vdd to vss, the psrr bench still read 128 %/V
at ss_cold (sinks, near 380 kHz), 87.5 %/V at tt and 64.3 %/V at ff_hot,
against the 100 %/V row. The vcp bypass returned to vss, so the vcn feed
(source on vdd, gate on vcp) saw the whole supply ripple and passed it to
vcn. With the vcn bypass back on vdd it read 235 %/V at ss_cold. The vcp
bypass now returns to vdd, so vcp, the PMOS cascode gates and the vcn feed
follow the supply, and the row reads 39.5, 51.0 and 32.3 %/V at tt, ss_cold
and ff_hot (schematic). A supply ramp then starts with the PMOS cascodes
off, which the start-up block tolerates because its sense switch is on vcp
too and the injector pulls vcp down through the vcp level shift.

8.9 Excursion judged too few nets
---------------------------------

The rail rows covered seven named nets and missed the start-up stacks and
the isolated wells' junctions. With every net and junction derived from the
cell netlists, the worst figure moved from kick (116 mV, 10 us ramp at tt)
to pull2 in the start-up pull-down (248 mV below vss at ss_cold).

8.10 Line row missed a slope between the end points
---------------------------------------------------

The line row compared 1.62 and 1.98 V only and read 0.04 to 0.31 %/V, while
the step from 1.62 to 1.71 V reads 0.39 to 0.66 %/V. The bench now runs five
supplies and takes the worst slope between neighbours.

8.11 ngspice printing and names in a loop
-----------------------------------------

``echo $&x`` keeps six digits, which is too coarse for the line slope, and in
a foreach loop a ``$var`` followed by ``.`` or ``_`` is read as a longer name.
``meas avg`` with ``from`` after ``to`` returns 0 without an error. The line bench
prints its values with ``print``, writes names as ``{$var}``, and the post
refuses a zero current.

8.12 Pull-down capacitors too small at a crossing corner
--------------------------------------------------------

With 5 x 5 um MIMs on the pull-down's inner nets, pd release at ss, -40 C,
1.62 V with res low (ss_cold_rlow, five extracted leaves) took pull2 298 mV
below vss, 2 mV inside the row. vg undershoots to about 0.13 V there, so the
stack turns fully off and the charge stays on its inner nets. The MIMs are
now 6 x 6 um, which gives 267.5 mV at that corner and 203.4 mV at ss_cold.

8.13 pdb kicked below vss by the pd track
-----------------------------------------

On the extracted gb_dist, pdb fell 249 mV below vss at pd release
(ss_cold), because its metal3 track ran next to the pd track for about
60 um (8.3 fF between them against 4.7 fF to vss) and the 1 ns pd edge
coupled into it before the inverter could hold it. The vcn track now runs
between them (4.3 fF left), and pdb stays within 0.2 V.

9. Layout of the distribution and the redrawn leaves
====================================================

9.1 Implant spacing at the source clamps
----------------------------------------

KLayout's nsdm.1 rule found the n-implant of the source clamps 0.375 um from
the implant of the n-well rings, against 0.38 um. The mains' ring moved down
and the cascodes' ring up by 0.2 um each.

9.2 Notches in metal1 and metal3
--------------------------------

The dummy gate line of the source row ended 0.05 um short of the links to
the end contacts, which left a metal1 notch, and two 0.4 um metal3 segments
of the vgnd route that both ended on their centre lines left a step at the
corner. The gate line now runs over the end contacts, and each segment runs
on by half its width.

9.3 Diffusion too far from a substrate tap
------------------------------------------

Magic's LU.2 rule flagged the sink mains' drain ends 21 um from the ring's
top side, the top of the vcn diode, and the source clamps about 24 um from
the sink ring. Tap strips were added between the sink mains and beside the
diode, joined to the ring on li, and taps between the source clamps are
wired to vss on metal3.

9.4 vcn feed drain left open
----------------------------

When the device table of gb_dist was tidied, the drain drop of xshift_ni
moved to the device centre at 77.0 um while the vcn track still ended at
76.2 um. LVS reported 38 nets against 37, and the track was lengthened.

9.5 Copy bench read the reference low
-------------------------------------

A copy of the reference main alone missed the 17 nA that the reference's
release clamp leaks to pd at ff_hot, so the sinks read 1.1% above the
reference. The current into the reference is the main's plus the clamp's,
so the dist_copy bench now reads the feeder current instead.

9.6 One multi-finger device and its extracted fingers differ
------------------------------------------------------------

Under the sign-off's ngspice settings, one pfet_01v8 of w=8 nf=4 and four
separate devices of w=2 carry 0.4207 uA and 0.4171 uA at ss_cold (0.86%
apart), 0.39% apart at ff_hot, and the same at tt. The schematic draws each
main with nf=4 and extraction gives four devices, so a schematic copy of the
feeder read 0.86% off the extracted sources. The dist_copy bench copies the
one-finger cascode instead, which has the same form in both netlists. Every
row on the extracted leaves compares devices of one form, and gm*R at
ss_cold moved from 1.3572 (gb_dist as its schematic) to 1.3482 (extracted)
for this reason. The older note that w=5 nf=2 equals two devices of w=2.5
holds at tt only.

9.7 Conduction window of the copy bench
---------------------------------------

With vg held at vdd - 1.27 V the branches carry only 0.42 uA at ss_cold,
which a first window of 0.5 to 2 uA rejected. The window is 0.2 to 5 uA,
and a dead branch reads picoamperes.

9.8 Cc's top plate missed in the turned array
---------------------------------------------

gb_core's capacitor arrays are now the kit's columns turned on their side.
The top plate then reaches the end of the array only through a 0.52 um strip
at mid-height, and the full plate starts 0.995 um in, so the met4 link drawn
at the end missed it and LVS found da without its top plate. The link runs
1.5 um into the array, and C(vg)'s vdd link was moved the same way.

8.14 OTA slew taken at the typical Cc
-------------------------------------

The tail was first resized to 2.5/20 for 0.30 uA at tt, which gave 0.21 uA
at ss_cold. Cc is 2.0 pF at the typical capacitor corner but 2.28 pF at
ss_cold, where the capacitor corner is high, so the slew was 0.092 V/us and
not the 0.105 V/us that the typical Cc suggests (note 1.4 made the same
assumption). The tail is 3/20: 0.340 uA at tt, within the 0.25 to 0.35 uA
band, and 0.239 uA at ss_cold, which slews Cc at 0.105 V/us (schematic
operating point).

10. Trim mode
=============

10.1 Node between two long nfets floated past the rails
--------------------------------------------------------

The first slow stage of each switch driver was a 0.42/12 pfet over two
0.5/20 nfets in series. The node between the two nfets is a few femtofarads,
and nothing drives it while both are off. As the supply ramped or pd was
released, the model's channel charge of the two devices drove it to about
7 V (tt, pdrel, schematic and extracted alike), and a code step drove it 20
to 31 V above vdd. rail_excursion_ramp and rail_excursion_pd read 6.3 to
6.6 V at code 0. The driver now has no stacked devices.

10.2 Slow stage charge drove the switch gates past the rails
-------------------------------------------------------------

With a single long nfet the node was gone, but at a code step the gates
still went 0.54 to 0.68 V below vss and 0.29 V above vdd. The first
inverter switches the long devices in about a nanosecond, and their channel
charge (85 fF for a 0.5/20 nfet) is comparable to the switch gate's 130 fF,
so half of it lands on the gate faster than the slow stage can take it
away. A first stage of L = 2 um still left -0.58 V. The slow stage is now a
0.42/4 pfet and a 0.42/10 nfet, and each gate carries a 10 um MIM to vss.
The gate edge lasts 90 to 300 ns and the gates stay within 0.16 V of the
rails (probe of gb_rdeg alone with a current into vr, schematic).

10.3 First-stage pfets leaked in power-down
-------------------------------------------

The first inverter of each driver was 0.84/0.15 and 0.42/0.15. With its pin
high the pfet is off with the whole supply across it and leaks 36.9 nA at ff,
85 C, so pdrel read 223.7 nA with pd high at code +31 against 100 nA
(schematic). The first stage is 1 um long, which takes its leakage to
picoamperes. The row pd_current_trim now holds the power-down current at the
extreme codes.

10.4 Deck parameters shadowed the kit's
---------------------------------------

A probe deck of the driver named its own parameters ln, lp, wn and wp.
ngspice then failed on the kit's nfet models with "Undefined parameter
swx_nrds". Renaming them cured it, and the clash inside the kit's
expressions was not traced further. Deck parameters now carry longer names
(trim_code, trim_flip).

10.5 A reset lost the corner's temperature
------------------------------------------

The model's first 64-code sweep of gb_rdeg changed the code with alterparam
and reset. After each reset the sweep ran at the deck's .temp and not at
the corner's option temp. The code now changes through DC sources on the
pins with alter, and no reset, which is also about six times faster.

10.6 A loop counter lost between analyses
-----------------------------------------

A let counter made after an analysis belongs to that analysis's plot, and
the next op hides it ("RHS invalid"). Counters and result vectors are now
made before the first analysis, in the constant plot.

10.7 Client sink current read with the wrong sign
-------------------------------------------------

The pfet client on a sink first read its current with the wrong sign, and
the bench quit as a dead operating point. The current is now read from its
meter as delivered.

10.8 Driver layout spacing and tap distance
-------------------------------------------

The via pads on the switch stripes sat 0.09 um from the gate joiner, and the
narrow node buses left notches, which broke m1.2 and m2.2. The joiner moved
out by 0.06 um and the buses are 0.36 um wide. The driver nfets also lay
more than 15 um from a p-tap (LU.2), so a tap row on vss runs between the
switch row and the fixed row. Its metal1 first stopped 0.125 um short of the
ring's (m1.2), and now runs in one strip from ring to ring.

10.9 The .ac found another operating point
------------------------------------------

The client bench's pfet on a sink read gm·R = 0.0001 at ss_cold on the
extracted leaves, against 0.872 on the schematic. Its operating point had
needed source stepping, and the .ac that followed solved the operating
point again, reached another solution by gmin stepping, and measured a gm
of 1.7 nS on a device that the op had found carrying 0.715 uA. The bench
printed the figure, because it checked the servo only at the op. The client
deck now skips the first operating-point iteration (noopiter), which gives
0.8723 at that corner, and the client and trim benches refuse a gm under
2 /V times the device's current.

11. Wake-up and compact core
============================

11.1 Every output overshot at every wake
----------------------------------------

Reading the output waveforms of the settling benches showed that every
output rose to several times its final value after each pd release, 10 us
ramp and pd pulse. The settling rows allow any excursion that ends in time,
so they passed. The injector lifted vgn to 1.22 V against its final 0.42 V
(tt) before kick rose, M2 then pulled vg to 0.22 V against its final
0.53 V while vcp was still near vss, and the OTA took about 10 us to bring
vgn back. The table gives release_overshoot, the peak of the worst output
over its final value, as `signoff sim` printed it for the earlier start-up
on the extracted leaves. A 1 ms ramp gave 1.00 at every corner and code.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - pdrel, code 0
     - 4.30
     - 3.35
     - 4.52
   * - pdrel, code -32
     - 4.81
     - 3.79
     - 4.99
   * - pdrel, code +31
     - 3.72
     - 2.85
     - 3.96
   * - ramp 10 us, code 0
     - 4.23
     - 3.34
     - 3.14
   * - ramp 10 us, code -32
     - 4.75
     - 3.78
     - 3.65
   * - pulse, code 0
     - 4.30
     - 3.35
     - 4.53

At the six crossings pdrel read 2.41 (fs_hot_low) to 5.17 (ff_hot_rhigh).
Settling after pd release was 15.5, 19.4 and 13.3 us. The outputs are now
held by the rows release_overshoot_ramp, _pd, _pulse and their trim-code
variants, and the start-up was changed as the notes below describe.

11.2 The probe runs
-------------------

Notes 11.3 to 11.8 come from pdrel, ramp and pulse runs with the start-up
(and, where a note says so, the core and top netlists) as schematics and
the other leaves extracted from their earlier layouts, at tt, ss_cold and
ff_hot and at codes -32 and +31. The figures quoted are release_overshoot
and settle_us as measure.py prints them.

11.3 A limit on vgn alone was slow at ss_cold
---------------------------------------------

A pass device between the injector and vgn, cut when a replica of M1 on vgn
carries more than a small pull-up's current, held vgn a fixed step above its
operating point. Sized for 1.34 at ff_hot and code -32, it settled in
21.6 us at ss_cold (24.6 us at code -32), and sized for 18.7 us there it gave
1.48 at ff_hot. Two things cost the time at ss_cold. After kick rose, da was
still at vss, so the OTA pulled vgn 12 to 15 mV under its operating point at
full slew and the outputs recovered over about 10 us. The limit itself sat
2.8 n·UT above the operating point at ss_cold against 3.7 n·UT at ff_hot
(74 and 148 mV), because the pull-up ran in triode at 1.62 V behind an nfet
pass device.

11.4 A second pull on vg overshot at ff_hot
-------------------------------------------

An nfet of a quarter of M1's width on vgn, switched onto vg until kick rose,
settled ss_cold in 14.4 us, but kick rises late at ff_hot, where the
pull-down stack is strongest, and vg was pulled 110 mV under its final
value: 1.69 at ff_hot and 1.95 at code -32. A pfet limiter in series, biased
from two pfet diodes, found no operating point at ss_cold, because the
diode stack floats while feed is off in power-down.

11.5 A vgn replica on kick rose too late
----------------------------------------

An nfet on vgn from kick to vss, meant to make kick compare the mains with
M1 at every corner, added to the pull-down and delayed kick further. It
gave 2.0 to 2.6 at ff_hot and raised the start-up current to 53 to 73 nA.

11.6 Joining da to vg lifted vgn through Cc
-------------------------------------------

Joining da to vg until kick rises lets M1 help pull vg down, stops the
joined node where both mains carry the pair's current, and lets da leave
from vg's level, which removed the slow recovery of note 11.3. With da still
pulled to vss in power-down, the join lifted da by about 1 V at release, Cc
carried that step onto vgn, and ff_hot read 1.54 to 2.77. The core's da
switch was removed, so the join holds da a threshold below vg in
power-down and da falls with vg at release.

11.7 The limit moved with the corner
------------------------------------

With the join, an nfet pass device (standard or lvt) still left the limit
10 mV above the operating point at ss_cold and 51 mV at ff_hot (21.5 us at
ss_cold for 1.34 at ff_hot and code -32). A pfet pass device driven by an
inverter that trips low keeps the pull-up in saturation, which narrowed the
spread to 1.07 to 1.55 n·UT. With the replica at M1's length, a size that
settled ss_cold in 13.4 us still gave 1.54 at ff_hot.

11.8 A short replica evened the corners
---------------------------------------

A replica 0.35 um long has a threshold that rises more at ss and cold and
less at ff and hot than M1's, which lifts the limit at ss_cold and lowers
it at ff_hot. At 34/0.35 the probe runs gave 1.01, 1.00 and 1.11 at tt,
ss_cold and ff_hot (1.28 at ff_hot and code -32), settling in 8.5, 13.1 and
8.0 us, and 1.00 to 1.32 at the six crossings (ff_hot_rhigh the highest).
This replica was drawn, and note 11.10 gives the last change, which put the
limit on the injector's own gate.

11.9 Compact core layout
------------------------

The folded mirror first left the da link to Cc's top plate in the gap
between the two turned MIM units, where the array has no top metal, and
LVS found Cc's top plate unconnected. The link now lands over the second
unit. The first placement also put Cc 7.7 um from M2's vr wiring, under
the 8.85 um of the earlier layout, and Cc moved 6 um right, which raised
the area from 9,327 to 9,723 um2.

11.10 Two new nets went past vss
--------------------------------

The first drawn limit put a pfet pass device between the injector and vgn.
The net between them floats in power-down, and at release at ff_hot the
injector's channel charge drove it to -390 mV (rail_excursion_pd, extracted
leaves). The injector's gate is now the limit's own output, armedb, so the
pass device and its net are gone. The kick inverter's output went to
-379 mV in the pulse bench at ss_cold, because the 1/0.5 power-down switch
pulled kick down in about a nanosecond and the 2.9 fF between the two lines
carried the edge before the inverter could follow. The switch is now
0.42/4, and the worst inner net over every ramp, release, pulse and code step
is 190.5 mV (ss_cold).

11.11 A dead output stopped the settling figure
-----------------------------------------------

Under the injector_off fault every output stays dead. The new overshoot
figure then refused to divide by a dead final value and made the bench's
post step exit non-zero, so settle_pd gave no value and the fault counted as
not caught. A dead output now leaves release_overshoot unprinted (its rows
report no value) while settle_us still reports the whole window, and the
fault is caught by settle_pd again.

11.12 Start-up layout
---------------------

The redrawn gb_startup first broke licon.2 where the n-tap ring of the new
pull-up column met the main ring, and m1.6 on the unused gate contacts of
the 34 um replica and, after the pass device was shortened, on its own
gate contact. The ring's last contacts were dropped and the contacts joined
or grown. cut_na, printed in nA, was first read as a figure missing its
unit prefix, and the bench now declares it as printed.

11.13 Power-down current rose
-----------------------------

With da no longer pulled to vss, the join holds it about a threshold below
vg in power-down, so M1 has about 1.1 V across it while off. pd_current
rose from 0.32 to 2.01 nA at tt and from 2.74 to 4.81 nA at ff_hot (top run,
extracted leaves), against the design's own 100 nA row. This was accepted
for the join's gain in settling.

11.14 The limit rings as it engages
-----------------------------------

Reading the start-up's inner nets showed armedb swinging between the rails
at about 20 MHz for up to eight cycles when vgn first reaches the limit, with
vgn moving by about 15 mV, before the limit settles (top run, extracted
leaves, worst at ff_hot). The loop from vgn through the replica, the
inverter and the injector's gate has two fast high-gain nodes behind the
slow vgn node. A capacitor from armedb to vss lengthened the ringing
instead (10 fF: 33 to 49 toggles against 17 to 21 in probe runs of the
schematic start-up, 30 fF: 25 to 35), so none was added. The ringing ends
microseconds before kick rises and moves no row, and it is recorded in the
datasheet's open items.

=============================
Granite-bias design review
=============================

1. Scope
========

The plan was reviewed before any circuit was drawn, against the
specification and the architecture only. Each finding below was worked as a
concrete failing case at the worst corner, and the architecture carries its
fix. Each row names the bench, test or run that keeps the case covered.

The first circuit and the layout plan were reviewed a second time, on the
schematic at the three corners, at six crossing corners and under power-down
stress. Those findings are rows R11 to R18 in section 3.

With the specification met on four extracted leaves, the landed design was
read and rerun once more, and the plan beyond the specification (release and
supply rejection, the drawn distribution, the trim mode and the macro) was
reviewed against it. Those findings are rows R19 to R30 in section 4. Rows
R24, R26 to R28 and R30 belong to the trim mode and the macro. The trim mode
is built, and its rows are in section 5 with R32, R33 and R35, which a later
review of the trim plan found. R30 belongs to the macro, which is not built
yet and stays listed in signoff/pending.

Reading the output waveforms of the landed design found R31, and the review
of the trim plan found R34 beside R32, R33 and R35. Runs with a supply high
for the temperature found R36. Section 6 holds R31, R34 and R36.

2. Findings
===========

The table lists every finding with its failing case, its severity, the fix
taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 of W/L = 0.25 needs 1.35 V of Vsg for 1 uA at tt and
       1.43 V at ss_cold, not the 0.9 V first assumed. With that value vcp
       would sit below ground at 1.62 V and the pair would leave saturation.
     - blocker
     - Every stack is budgeted from kit values. The PMOS cascodes and the
       OTA input pair are pfet_01v8_lvt, and the NMOS drains of the core sit
       at 0.2 to 0.3 V at ss_cold.
     - Every bench at ss_cold. The top bench prints da_v, vg_v, vgn_v and
       vcp_v.
   * - R2
     - An OTA tail under a cascode on vcp is left about 0.4 V for two
       devices and falls into triode.
     - major
     - The tail is a plain pfet_01v8 with its gate on vg.
     - loop and pdrel at ss_cold.
   * - R3
     - An nfet follower between the sink reference's top node and vgnd puts
       that node at 1.3 to 1.5 V, above the 1.07 V that the PMOS feeder
       reaches at 1.62 V, so every sink runs low at ss_cold.
     - blocker
     - The sink reference is a low-voltage cascode whose main gate is its
       top node (about 0.7 V). The sink level-shift branch sets vcn.
     - top (iout_spread) and comp at ss_cold.
   * - R4
     - With vcp driven to vdd in power-down, nothing pulls it down at
       release. M2 then pulls vg low with no current, a start-up that senses
       vg stops injecting, and every output stays at zero. A supply ramp can
       stall the same way.
     - blocker
     - In power-down the cascode gates go to the rail that turns them on
       (vcp to vss, vcn to vdd). The level-shift branches draw from an nfet
       on vgn, so the injector reaches them. The start-up senses current in
       a cascoded copy of the core. The bypass capacitors return to the rail
       that turns their cascodes on.
     - pdrel and ramp at every corner, which print vcp_v and vcn_v after
       release.
   * - R5
     - vg is a positive path from vgn through M2 to the OTA's inverting
       input. With Cc = 5 pF and a 0.5 uA tail the phase margin is 46 to 55
       degrees, and it falls as Cc grows.
     - major
     - The loop is budgeted with a three-node model (vgn, da, vg). The tail
       runs at 0.25 to 0.35 uA, Cc is 2 to 3.5 pF and at least 5 pF of MIM
       sits from vg to vdd. The design target is 65 degrees.
     - loop at every corner (loop_pm).
   * - R6
     - After release, da starts near 0 V and must reach vg through Cc on the
       OTA tail alone. At ss_cold with a 0.18 uA tail and 5.6 pF this takes
       21 us, and the whole release about 55 us.
     - major
     - da is preset to vdd during power-down. The slew rate I_tail/Cc stays
       above 0.1 V/us at ss_cold.
     - pdrel at ss_cold (settle_pd).
   * - R7
     - With the sink loads fed from vdd, iq read 12.5 to 13 uA at tt against
       the 14 uA limit.
     - major
     - The loads run from a separate bench supply vload. iq is the current
       of the vdd and vdd_su pins less the four sources.
     - top at tt (iq), and the known-answer tests of the iq arithmetic.
   * - R8
     - At IC = 0.03 the charge-based EKV form gives gm*R = 0.987 ln 4, above
       the typical window of 0.965 to 0.985 ln 4.
     - major
     - M1 is sized for IC of about 0.05, and the typical is centred on
       transistors by M1's W/L before the pair is laid out.
     - gmr at tt (gm_r_typical).
   * - R9
     - A sink load of W = 2 um with gates at 1.1 V put the sink node at 0.36
       to 0.44 V, at the edge of the rated range, so iout_spread would have
       judged the load.
     - major
     - The load pair is W = 4 um with gates at 1.3 V, which keeps the sink
       node at 0.5 to 0.9 V.
     - top at every corner, which prints vsink_min_v.
   * - R10
     - The mismatch budget left out R and the sampling error of 30 seeds.
       With 0.35 um resistor units the sinks reach 1.25 to 1.29%, and a seed
       set fails one of eight sink rows 18 to 28% of the time.
     - minor
     - res_high_po units are at least 1.41 um wide (0.15%), and the root sum
       of the budget is kept under 1.24%.
     - The twelve mismatch rows at tt, 30 seeds each.

3. Findings on the first circuit and the layout plan
=====================================================

The table lists the findings of the second review with the fix taken and
the row, check or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At pd release da rose 0.33 to 0.50 V above vdd for a few
       microseconds at every corner, because Cc carried the jump of vgn into
       a da that power-down had preset to vdd. The cascode drain junction on
       da was forward-biased.
     - major
     - da is preset to vss in power-down, so the jump of vgn lifts da
       towards its operating level and not above the supply.
     - rail_excursion_ramp, rail_excursion_pd and rail_excursion_pulse at
       every corner (ramp, pdrel and pulse benches).
   * - R12
     - During start-up at ss_cold kick fell to about -0.5 V through the
       channel charge of the pull-down stack as vg fell, and forward-biased
       the drain junction of the stack's top device.
     - minor
     - A clamp nfet (0.5/20) from kick to vr with its gate on vgn. It
       conducts only while kick is below vr during start-up. In operation its
       gate drive is that of M2, so it carries about 1/30000 of M2's current.
     - The same three rows. kick stays within 0.12 V of the rails on
       the extracted leaves.
   * - R13
     - gb_core held two ideal capacitors standing in for the well
       junctions, and LVS refuses ideal elements in a drawn cell.
     - blocker for layout
     - The stand-ins sit in the top netlist granite_bias.
     - LVS of gb_core (signoff run of its own configuration).
   * - R14
     - Power-down might turn both level-shift devices hard on. The series
       switches cut both paths, but no bench showed the power-down current.
     - minor
     - None needed in the circuit.
     - pd_current at every corner (pdrel bench, transient with pd high).
   * - R15
     - A short pd pulse might leave the injector disarmed. The pdrel bench
       starts in power-down and could not show it.
     - minor
     - A reset nfet on pd pulls kick to vss, so the injector is armed
       whenever pd is high. The first pulse run also showed kick 0.5 to
       0.76 V above vdd and vr 0.26 to 0.33 V below vss as pd was asserted.
       The vgn pull-downs of gb_core and gb_ota are now 0.5/20, so vgn falls
       over about a microsecond.
     - settle_pulse, startup_current_pulse and rail_excursion_pulse at
       every corner (pulse bench, 1 us pd pulse from the running state).
   * - R16
     - The kit's MIM generator draws at most 30 um a side, so Cc (31.5 um)
       and the vg capacitor (50 um) would have been drawn small and failed
       LVS.
     - blocker for layout
     - Cc is two 22.3 um units and the vg capacitor four 25 um units, in
       the schematic and in the layout.
     - LVS of gb_core.
   * - R17
     - An ABBA pair of two fingers a device ends on a drain, so its end
       dummies could not be dropped by LVS.
     - major for layout
     - The OTA pair and its load use the order AABBBBAA, with the dummies
       on the shared source.
     - LVS of gb_ota.
   * - R18
     - The models bin on the finger width, and two 2.5 um fingers carry
       12% more than one 5 um finger. Splitting only the core mains would
       have shifted every output copy and gm*R without the schematic showing
       it.
     - major
     - The core mains, the four sources and the sink feeder are all built
       from one finger in the schematic and in the layout (two 2.5 um
       fingers at first, four 2 um fingers since R29). The sink mains
       keep one 6 um finger each, like the sink reference.
     - gmr and top at every corner on the extracted leaves.

4. Findings on the drawn leaves and the plan beyond the specification
=====================================================================

The table lists the findings that the release repair, the supply rejection
and the mismatch margin answer, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - At pd release and after a 10 us ramp vg falls about 1.3 V in a
       microsecond while the nets between the long mains and their
       cascodes float. feed_mid and src_mid0 reached 5.6 V below vss at
       ff_hot, sense3 3.7 V below and the pull-down stack 4.3 V above vdd.
       The rail rows watched only seven nets.
     - major
     - Every such net is kept defined: release clamps from vdd gated by vgn
       on the PMOS mains' drains and the OTA tail, diode clamps to pd on the
       sink mains' drains, the start-up sense below its lvt switch, a
       four-device pull-down with a MIM on each inner net, and a smaller
       injector block switch (failure notes 8.1 to 8.7).
     - rail_excursion_ramp, rail_excursion_pd and rail_excursion_pulse over
       every inner net of the five leaves and every junction, at every
       corner and both ramps.
   * - R20
     - The OTA input pair's n-well was the tail net, which sits near 0.1 V
       at release while the injector lifts vgn to about 1 V, so the p+
       drains on vgn were 0.85 V forward of their well at ss_cold.
     - major
     - The input pair's n-well is on vdd. The tail gets a release clamp,
       because it lost the well's capacitance.
     - The same rows, which judge every p+ node against its own n-well and
       every n+ node against its own p-well, M2's isolated well included.
       gb_ota's offset row.
   * - R21
     - The vcn bypass capacitor returned to vdd, so above the level-shift
       pole every sink followed the supply, 1.56 uA per volt at 400 kHz.
     - major
     - The vcn capacitor returns to vss. The bench then showed 128 %/V at
       ss_cold through the vcn feed, whose gate vcp was bypassed to vss, so
       the vcp capacitor returns to vdd (failure note 8.8).
     - supply_rejection at every corner (psrr bench, 100 Hz to 10 MHz).
   * - R22
     - make sim stopped at once on a fresh clone, because the layouts it
       simulates were not built.
     - minor
     - The simulation targets build the layouts first.
     - CI runs make sim on its clean checkout before make check.
   * - R23
     - line_sensitivity compared only 1.62 and 1.98 V and missed a steeper
       slope between 1.62 and 1.71 V at ff_hot.
     - minor
     - The row takes the worst slope between neighbouring points of a
       five-point supply sweep.
     - line at every corner.
   * - R25
     - Three comments disagreed with the devices (the pull-down current,
       the sink main Vds, the feeder cascode's Vsg), and the core mirror
       mains had no end dummies.
     - minor
     - The comments give the simulated values, and the redrawn gb_core has
       an end dummy at each end of the mains' row.
     - Reading of the cells, and gb_core's mirror_ratio row.
   * - R29
     - Doubling the mains at the same W/L would need L = 22.6 um, past the
       pfet_01v8 model's 20.2 um. At 8/20 the mains' Vsg falls by about
       45 mV and the OTA tail and start-up sense on vg would lose a quarter
       of their current.
     - major
     - The mains are 8/20 in four 2 um fingers. The OTA tail is 3/20
       (0.34 uA at tt, 0.105 V/us on Cc at ss_cold with the capacitor
       high) and the start-up sense was resized with the
       pull-down (failure note 8.6).
     - loop and pdrel at ss_cold, make mismatch-long.

5. Findings on the trim mode
============================

The table lists the findings that the trim mode answers, with the run that
covers each. The figures come from the top run and the gb_rdeg run on the
extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The gmr bench takes R from a second gb_rdeg. Once R is trimmed,
       that copy must carry the loop's code, or gm·R is wrong.
     - minor
     - The second gb_rdeg of the replica circuit takes the same trim pins
       as the loop's.
     - gmr at every corner (code 0), and the replica run of the trim bench
       at each corner's code.
   * - R26
     - A five-bit trim with a 1.3 um LSB cannot hold a 0.6% residual. Its
       LSB is 1.22% of the trimmed R at res high, its 15-to-16 carry steps
       1.42 to 1.47%, and switches sized at ss_cold have 40% more
       on-resistance at slow and hot.
     - major
     - Six bits with an LSB of 0.678% of R_T. Every unit is the same
       1444 ohm res_high_po, and the six switches are equal, 80/0.15,
       13.3 ohm at ss, 85 C and 1.62 V, so the -1 to 0 carry is 0.17 LSB
       off there.
     - trim_dnl at four corners (worst 0.169 LSB at ss_hot), lsb, and
       trim_residual at every corner.
   * - R27
     - The trim range left out the trimmed current's own mismatch. A part
       three sigma off at ss or ff needs 0.853 or 1.211 of R_T and would
       stay about 2% off.
     - major
     - The range is 0.790 to 1.2175 of R_T, the search reads the mean of
       the four sources, and the datasheet gives each output's spread
       after trim from the model.
     - range_up and range_down at four corners, trim at every corner, the
       model's spread after trim.
   * - R28
     - With a straight binary code, pins held low (a trim register at
       reset) give 0.836 uA at tt, below iout_min, and all high give
       1.166 uA, above iout_max.
     - major
     - A two's-complement code whose zero is the nominal R. Every bench
       ties the pins low through the fixture's 1 kOhm unless it sets a
       code.
     - top at tt with the pins low (iout_min and iout_max).
   * - R32
     - Switches sized for the carry, with gates switched by the pins' 1 ns
       edges, inject their channel charge into the string: at tt the
       string nodes fall to -0.35 V with the trim part at the vss end.
     - major
     - The trim part sits at the vss end, and each switch gate is driven
       by a weak inverter with a 10 um MIM on the gate, so its edge lasts
       90 to 300 ns. The first slow stage (a 0.42/12 pfet over two 0.5/20
       nfets) failed in its own way (failure notes 10.1 and 10.2).
     - trim_step at four codes and every corner (trim_settle,
       rail_excursion_trim), with gb_rdeg's inner nets in the rail rows.
   * - R33
     - Switches scaled with their segment leave the 32-LSB switch, about
       2 kOhm, in the string at code 0 with its gate on vdd, so R moves
       0.73% over the supply range and R(-32) reaches only 1.19 of R_T.
     - minor
     - Six equal switches of 13.3 ohm at worst, each with its own driver.
     - line at every corner with the pins low, and range_down on the
       extracted gb_rdeg.
   * - R35
     - trim_dnl at tt, ss_cold and ff_hot misses the corner of highest
       on-resistance, ss at 85 C and 1.62 V, where a switch reads 40%
       more than at ss_cold.
     - minor
     - gb_rdeg's configuration adds the corner ss_hot (ss, 1.62 V, 85 C,
       res and cap low).
     - trim_dnl at ss_hot.

6. Findings on the wake-up and the macro
========================================

The table lists the findings on the wake-up, R31 built and R36 documented,
and the finding on the macro's netlist, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - At every pd release, 10 us ramp and pd pulse every output rose to
       1.6 to 5.2 times its final value for several microseconds, at every
       corner. The injector lifted vgn to 1.2 V against 0.42 V before kick
       rose, and M2 pulled vg 0.3 V under its final value. The 2% settling
       rows pass and cannot see it.
     - major
     - The injector's gate is turned off once a 34/0.35 replica of M1 on
       vgn carries more than a 0.42/20 pull-up, which holds vgn about
       1.3 n·UT above its operating point, and da is joined to vg until
       kick rises (failure notes 11.1 to 11.10).
     - release_overshoot_ramp (10 us and 1 ms), release_overshoot_pd and
       release_overshoot_pulse at every corner, their trim variants at
       codes -32 and +31, and `make crossings`.
   * - R34
     - Once the top netlist holds kit devices only, every locked row runs
       with no wire capacitance between the leaves and no M2 well
       junction, and supply rejection at ss_cold reads 60.33 %/V against
       58.07.
     - minor
     - The capacitors move to a bench include attached by hierarchical
       name, with a check that every named net exists. Not built: it
       belongs to the macro, which signoff/pending lists.
     - psrr at ss_cold and loop at ff_hot before and after the move, once
       the macro is built.
   * - R36
     - At supplies high for the temperature, outputs wake above 1.5 times
       final: the injection limit's pull-up follows vdd_su.
     - minor
     - Documented (Granite-bias datasheet, section 10).
     - No row; no project run puts a higher supply than the corners pair
       with the temperature.

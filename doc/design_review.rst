Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and a second set of cases was raised later from
the same documents. The table keeps each finding with its failing case, its
severity, the fix taken in the design and the run of this project that covers
it. Runs named ``sparam``, ``sparam_fixed``, ``calibration`` and ``drift`` are
benches of ``signoff/narrowgm.toml`` and run at every locked corner in CI.
``dac_dnl``, ``sensor_transfer`` and ``strongarm_offset`` are block benches of
the same file, also run by CI through rows of the project's own. Figures
in the first table are from the schematic, in the CI run of the first
landing, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 16-unit DAC base with the typical trim at code 24 to 40 pins the
       search at code 63 at ss, 125 C, low rppd and 18 uA, and the SAR and the
       sweep agree on the wrong code.
     - blocks the spread goals
     - 8-unit base. Mb is sized so that the tt trim lands at code 20. A trim
       or sweep that ends on code 0 or 63 fails its bench.
     - ``sparam`` and ``calibration`` print the code at every corner (9 at
       ff_cold_rhigh to 43 at ss_hot_rlow, 20 at tt); rows ``dac_dnl`` and
       ``dac_compliance``; ``drift`` checks both of its trims (code 52
       after the shift).
   * - DR-2
     - The rsil drop needed for 1.5 mV per LSB pushes the replica cascodes
       into triode at the hot corners, so the loop trims to a wrong gm that
       the 1 LSB row cannot see.
     - blocks calibration and spread at the hot corners
     - The enable switches sit on the supply side of the rsil loads, where
       their drop adds to the signal. The least VDS - Vdsat at code 63 is
       0.090 V (ff_hot_rhigh) and the signal 0.55 mV per LSB at
       ss_cold_rlow.
     - Rows ``sensor_headroom`` and ``sensor_signal`` on
       ``sensor_transfer`` at every corner, at the crossing and at
       code 63.
   * - DR-3
     - Corners that pair ss with high rppd move the uncalibrated gain so
       little that the spread goals pass with no loop at all.
     - the claim goes unshown
     - Locked corners pair ss with low rppd and ff with high rppd.
     - ``sparam_fixed`` at every corner and mismatch sample, and the
       ``s21_fixed_spread_db`` goal printed beside the trimmed spread.
   * - DR-4
     - ``delvto`` on the kit's X line is dropped, so the drift figure reads
       0 dB and passes falsely.
     - false figure on a stretch row
     - The shift is altered on the inner PSP instances, found by their gate
       nets (``gate``, ``gate_a``, ``gate_b``) in the netlist the bench is
       given.
     - ``drift`` fails unless M1's current at the fresh code falls by
       at least 0.9 times gm after the shift x 60 mV and at most 1.1 times
       the fresh gm x 60 mV.
   * - DR-5
     - S21 follows about gm^0.65, RL carries only part of the drain
       conductance, Cox and the output Q were missing from the spread
       budget.
     - costs spread margin
     - Spread budget with a Cox line, loaded Q of at most 2, RL about two
       thirds of the drain conductance.
     - ``sparam`` at every corner, and at the 14 crossings outside CI
       (``make crossings``, ``records/crossings.md``), where the trimmed S21
       stays within 13.75 to 14.41 dB with the extracted core.
   * - DR-6
     - The kit draws channel length once per instance, so replicas built
       from one or two instances err by about 3% in sensed gm.
     - costs mismatch margin
     - M1, MA and MB are each 8 repeated kit instances with no ``m=``.
       With a 50 mV step the MA against MB threshold draw still left the
       sensed gm's sigma at 2.87% on the extracted core, so Istep and Icmp
       grew together by 1.32 (step 66 mV), which keeps the gm target.
     - The ``s21_mismatch`` rows (10 samples). The 30-sample sensor run
       outside CI (``make sensor-mismatch``, ``records/sensor_mismatch.txt``)
       gives a sigma of 2.33% of the mean for the sensed gm on the
       extracted core, where every finger draws its own length, against
       2.5%; it was 3.79% on the schematic and 2.87% on the extracted core
       with the 50 mV step.
   * - DR-7
     - Icmp's drain sits at node A while the iref diode sits far lower, so
       a plain mirror moves Icmp/Istep by 6 to 21%.
     - costs margin
     - Icmp sink cascoded, mirror L of 4 um. Istep comes from a local
       PMOS reference fed at the Icmp mirror's drain voltage. The ratio
       stays within 49.68 to 50.12.
     - Row ``sensor_ratio`` on ``sensor_transfer`` at every corner.
   * - DR-8
     - vcas had no source.
     - plan gap
     - vcas is vdd through rppd with a cmim to vss, shared by M2 and the
       replica cascodes.
     - Rows ``sensor_headroom`` and ``sensor_drain_offset`` and ``sparam``
       at the hot corners.
   * - DR-9
     - M1's source carries the drop of Ls's series resistance, which the
       replicas lack, so M1 runs about 1.7% below the sensed gm.
     - minor, systematic
     - None needed. It moves the typical value only.
     - ``sparam``.
   * - DR-10
     - Enable switches at the gates of the Icmp mirror recharge large gate
       capacitance from 20 uA and disturb vbias.
     - minor
     - The Icmp sink and the rsil loads are switched in their drain paths,
       so the 264 um Icmp mirror gate is never recharged. The local step
       reference and the Istep sink are switched at small gate lines
       (``XPUR`` holds vpl at vdd, ``XMKP`` holds kd at vss) and by drain
       switches (``XSWR``, ``XSWK``).
     - ``calibration`` (code equal to the sweep at every corner and
       sample) and row ``vbias_step``.
   * - R2-1
     - The trim is taken at one temperature and supply and then held. A part
       trimmed at -40 C that warms to 125 C runs on a stale code, estimated
       to lose about 2 dB.
     - costs spread margin in use
     - A low pulse on ``rst_n`` starts a new search in the controller. With
       the code held, ``retrim`` moved S21 by at most 0.63 dB over the
       temperature range and 0.92 dB over the supply range, so the README
       asks for a new trim after a change of 0.1 V or 100 C.
     - ``retrim`` at every corner: row ``retrim_recovered`` and the stretch
       rows on the held code. Outside CI, ``retrim_pairings`` trims at each
       pairing of the supply and temperature extremes at every locked
       corner and holds the code at the others (``make retrim-pairings``).
       Within the rule a held code stays 0.93 dB below to 1.23 dB above the
       typical S21 (schematic).
   * - R2-2
     - At 125 C a noise figure referred to the deck temperature reads 4.0 dB
       where the 290 K figure is 4.9 dB.
     - false pass on the NF row
     - ``nf_db`` is always referred to a 290 K source. The bench source is a
       ``portnum`` port, whose resistance is noiseless in ``.noise``, so the
       whole input noise belongs to the two-port.
     - ``tests/test_measure_noise.py``: a matched pad of loss L at 125 C
       reads 1 + (L - 1) x 398/290, with a port source and with a resistor
       source.

Review of the design before the core was drawn
----------------------------------------------

A second review took the design as it first landed, with its netlists,
benches and results, and checked each case by a run of the schematic where
a run could show it. Its findings, and the runs here that cover them, are
below. Figures are from the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AB-1
     - Extraction writes one device a finger with drawn junction areas and
       ``pre_layout = 0``. The same devices with ``ng`` kept and
       ``pre_layout = 0`` took S11 to -4.6 dB, so S11 moves about 10 dB for
       0.15 pF on the gate, and a match centred on the schematic can fail
       once drawn.
     - can break the S11 row
     - The match was re-centred on the extraction of the drawn arrangement.
       The finger-form schematic put the S11 minimum at 1.55 GHz and its
       gate port at 630.2 fF (``core_gate_cap``). The extracted core's gate
       port is 670.7 fF, of which 34.3 fF is wiring to vss, src, d1 and
       drain, and its S11 minimum lies at 1.506 GHz with S11 -28.1 dB at 1.5 GHz (``sparam`` at tt), inside the
       1.45 to 1.55 GHz budget, so Lg and Ls stand. Lg stays outside the
       core, and its route to the core is an estimated 20 fF in
       ``lna_passives``.
     - ``sparam`` on the extracted core at every corner, which prints
       ``s11_min_ghz``; row ``gate_cap`` of ``signoff/core.toml`` holds the
       gate port within 50 fF of the 670.7 fF on which the match was
       re-centred.
   * - AB-2
     - ``sensor_transfer`` read the replicas by their schematic instance
       names, which the extraction renumbers, so every sensor row would fail
       on the drawn core.
     - blocks sign-off once drawn
     - The bench is a command bench that finds M1, MA, MB and their
       cascodes by their gate and channel nets in the netlist it is given,
       and takes a finger's VDS by magnitude because extraction may swap
       drain and source.
     - Rows ``sensor_headroom``, ``sensor_signal``, ``sensor_ratio``,
       ``sensor_drain_offset``, ``sensor_off_current`` and ``vbias_step`` at
       every corner on the extracted core; ``tests/test_sensor_transfer.py``
       with a schematic-form and an extracted-form core.
   * - AB-3
     - With the core as fingers, a calibration run at tt took 729 s against
       194 s and ``sparam`` 32.6 s against 9.8 s, which puts CI past its
       30-minute aim.
     - misses CI's aim
     - Trials start their clock at 1 ns and read the decision at 21.5 ns,
       about 5 ns after the slowest decision at the corners (15.1 ns at
       ff_hot_rhigh), and the sweep alters the code sources in place
       instead of re-reading the netlist for every code. The power-up
       releases reset at the end of the supply ramp and steps at up to
       5 ns, which left the tone gain unchanged. No row, corner or sample
       was dropped. A power-up at trtol 7 in place of the 1 that ngspice
       sets for XSPICE devices stopped two mismatch samples and was not
       kept. The calibration run on the extracted core still takes 718 to
       855 s in the CI run of 48b4706 against the plan's 240 s, because
       the search takes about 600 time steps a cycle on 598 finger
       devices. That miss is listed in ``signoff/pending`` with three
       attempts in ``doc/failures.rst``, and CI took 43 minutes on 8
       cores.
     - CPU time of every bench and CI's wall time in the README.
   * - AB-4
     - A core row of gm(M1) against the replicas' gm cannot fail, because a
       capacitance-only extraction changes no DC current and the kit has no
       gradient model.
     - false assurance
     - The core's row is its gate-port capacitance. The centroids, the
       LU.b tie distance and the wide-metal spacing are measured on the GDS
       by ``measure/layout_rules.py``, which also checks that the gate
       fingers it finds on ``gate``, ``gate_a`` and ``gate_b`` are those of
       the netlist simulated.
     - Rows of ``signoff/core.toml`` (MA and MB centroids 0.000 um from
       M1's, largest N+ to tie distance 7.5 um); the layout fault
       ``m1_source_on_ties``, caught by LVS.
   * - AB-5
     - The model's parameters came from M1 and the sensor only, so it cannot
       follow the passive corners.
     - can break model agreement
     - The model bench runs ``lna_passives`` alone as a five-port at the
       corner's rppd and cmim and fits Cdc, Lg, Rbias, Ls, RL, Ld and the
       tap from it, and it fits M1's Cgs, Cgd, Cgb and the direct
       gate-drain capacitance from admittances of the extracted
       ``lna_core`` at four codes.
     - Row ``model_agreement`` on the ``model`` bench at every corner
       (S21 error 0.03 to 0.16 dB in the CI run of the release). The
       circuit fault ``rl_half_length`` moves the model's S21 with the
       transistors' (11.83 against 11.67 dB at tt, ``signoff sim`` of the
       patched copy with the 50 mV sensor step), and CI catches it on row
       ``s21`` (11.30 dB at ff_cold_rhigh).
   * - AB-6
     - The supply current still moved in the last 200 ns before the tone
       (4.19 to 4.25 mA at tt, 5.47 to 5.63 mA at ss_hot_rlow), so
       ``power_mw`` and ``tone_gain_db`` were taken before the bias had
       settled.
     - false figures on two rows
     - The slow node is the iref line. When sense_en falls, the drain of
       the Icmp mirror collapses and kicks the line down by 47 mV, so vbias
       dips by 20 mV and recovers with a 90 to 140 ns time constant. The
       tone starts 1 us after done, and power is the mean of the last two
       clock periods before it, which differ by 0.06% at tt and at most
       0.19% over the corners (schematic).
     - ``calibration`` at every corner and sample fails when two successive
       windows before the tone differ by more than 0.5%.
   * - AB-7
     - Claims that the netlists and runs contradicted: the code Mb was sized
       for, switches never at a mirror gate, RL as two thirds of the drain
       conductance, a re-trim by an ``rst_n`` pulse, a clock edge counted
       before the reset release, the drift window in words, failure notes
       with older figures, and two decks that included the standard cells
       by a machine path.
     - untrue documents
     - Mb's code is 20 and RL carries about 5.1 of the 13 mS at the drain.
       The switches are described as built. The drift window reads as the
       code checks it. The failure notes name their runs. The decks take the
       standard cells from signoff with the blocks that use them.
       ``cal_cycles`` counts from a release in the middle of a clock low
       phase and reads 59. The ``retrim`` bench runs a scripted search at
       the new temperature and says so. An ``rst_n`` re-trim in a transistor
       transient was not run, because it would add a second search
       transient to the calibration's CPU time, and the text no longer
       claims it.
     - Reading of the files against the netlists and the runs named in
       them.

Review of the design with the core drawn
----------------------------------------

A third review took the signed-off design, with the core drawn and
extracted, and worked by reading, hand calculation and operating points of
the comparator at the corners. Figures in the fix column are from
``signoff sim`` of the benches named, on the re-arranged core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AB3-1
     - The preamp tails had their gates on clk, so their current followed
       the supply (18 uA at ss_hot_rlow, 68 uA at ff_cold_rhigh against
       38 uA at tt) and the preamp gain fell from about 21 to 4.4 at
       ss_hot_rlow. With mismatch run only at tt, an offset sigma of
       1.50 mV at ss_hot_rlow went unseen.
     - hides an offset over budget
     - The tails are mirrors of the iref diode at about six times iref,
       switched by thick-oxide devices on clk, with their gate line
       filtered by 20 kohm and 12 pF. A third preamp was added. Offset
       sigma over 10 samples is 0.23 mV at tt and 0.28 mV at
       ss_cold_rlow, within 0.45 and 0.29 mV, and 0.385 to 0.405 mV at
       ss_hot_rlow against 0.34 mV, which stood in ``signoff/pending``
       with three attempts. With the chop (RV4-1) these rows judge the
       offset that reaches the code, and are met at every corner.
     - Rows ``comparator_offset``, ``comparator_offset_ss_hot`` and
       ``comparator_offset_ss_cold``, each at vdd - 0.065 V and its
       ``_low_cm`` twin at vdd - 0.165 V, 10 samples at their corner in
       CI.
   * - AB3-2
     - The 30-sample sensed-gm record took the static crossing of node A
       and node B with the clock held low, so the comparator's offset was
       left out.
     - a budget met for the wrong reason
     - ``benches/sensed_gm.py`` trims by clocked trials, finds the
       comparator's own trip point through a probe source at its input at
       the trimmed code and the code above, and interpolates M1's gm to
       it.
     - ``make sensor-mismatch``, 30 samples at tt and ss_hot_rlow,
       ``records/sensor_mismatch.txt``: 2.24% at tt, met, and 2.68% at
       ss_hot_rlow, not met at the time. The record now runs through the
       chopped search (RV4-1).
   * - AB3-3
     - The replicas were not interleaved (MA always beside a dummy, MB
       beside a tie column), and a mirror-symmetric row passes the
       centroid rows for any order. M1 and replica units had edge-finger
       shares of 10% and 25%.
     - a systematic sensor error that no simulation sees
     - Every M1, MA and MB unit is 8 fingers of 2.5 um, MA and MB are
       interleaved among the M1 units with a unit or a dummy beside every
       unit, and the tie columns inside the rows are gone. The second
       moments of MA and MB about M1's centroid are within 0.22% of M1's.
     - Rows ``replica_a_second_moment`` and ``replica_b_second_moment``
       of ``signoff/core.toml``. The layout fault ``replicas_outside``
       restores the old order and fails them (639.9% and 319.9%).
   * - AB3-4
     - The re-trim rule rests on schematic runs with the 50 mV step that
       are not recorded.
     - an untrue user rule
     - Not yet fixed. The pairings are to be run again on the extracted
       circuit with held and tracked codes, beside the tracking mode.
     - Not covered yet, because the modes are not built.

Review of the plan for the sensor path and the modes
----------------------------------------------------

The plan for drawing the sensor path and for the modes was reviewed before
design work, by hand calculation on the project's own figures and two
operating points of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR3-1
     - Drawing the sensor and the comparator adds about 200 devices to the
       780 of a calibration run and takes CI toward its two-hour limit.
     - CI past its aim
     - The cascodes are drawn in 5 um fingers, 470 extracted core devices
       in place of 598. The search takes 31 cycles in place of 59, trials
       read at 18 ns, and ``dac_dnl`` and ``strongarm_offset`` run only
       what their rows read (6.6 s and 14.7 s a run, from 181.8 s and
       157.7 s). A calibration run still takes 431 to 543 s in the CI
       run of 5492008, against 240 s, and stands in
       ``signoff/pending``. That whole CI run took 21 minutes 48 s and
       160 CPU minutes on 8 cores.
     - CPU time of every bench and the devices of a calibration run in
       the README.
   * - PR3-2
     - In stand-by the M1 and M2 stack, the sensor, the comparator and
       bias_ref's line draw about 26 uA against 1 uA.
     - budget cannot be met
     - Planned: vcas feed switched and pulled to vss, bias lines off.
     - Not covered yet, because the modes are not built.
   * - PR3-3
     - en does not gate the sequencer, so a reset or track in stand-by
       searches with vbias at vss.
     - breaks the held code and the power row
     - Planned: en freezes the sequencer, and a reset or load in stand-by
       acts at the wake.
     - Not covered yet, because the modes are not built.
   * - PR3-4
     - Tracking has no bounds, so a stuck comparator walks the code to an
       end and wraps.
     - takes the gain out of specification in the field
     - Planned: saturation at 0 and 63 and a check every eighth burst.
     - Not covered yet, because the modes are not built.
   * - PR3-5
     - The 2.5% sensed-gm budget leaves 0.91% of gm to the comparator,
       0.4 LSB of the sensor signal, not the 1 mV sigma of the first plan.
     - a budget met by neither part
     - M1, MA and MB keep 2.5 um fingers. The comparator's sigma is held
       to 0.4 LSB at each corner by the offset rows above, and the sensed
       gm is recorded through the clocked comparator.
     - The offset rows of AB3-1 and ``make sensor-mismatch``.

Review of the design with the sensor path repaired
--------------------------------------------------

A fourth review took the design with the interleaved core and the
three-preamp comparator, and worked by reading, hand calculation and the
project's own records, with a static run of ``sensor_transfer`` over 30
samples at the slow corners and a calibration run at a condition inside the
specification's range. The fixes are the chopped sensor and the modes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV4-1
     - The comparator's corner limits were set with the LSB of tt, but one
       LSB is 2.07% of gm at tt and 1.18% at ss_hot_rlow. The MA against
       MB threshold draw over the step is 1.8% of gm at tt and about 2.3%
       at the slow corners, where the step shrinks to 52 to 54 mV, so the
       sensor alone gave 2.52% at ss_hot_rlow and 2.47% at ss_cold_rlow
       against the 2.5% budget.
     - no comparator can meet the sensed-gm budget at the slow corners
     - The search runs twice, the second time with the step reversed and
       Icmp drawn from node B, and the held code is the mean of the two
       pass codes, so the replicas', the loads' and the comparator's
       offsets cancel to first order. The
       sensed gm's sigma through the chopped search is 0.71% at tt,
       0.58% at ss_hot_rlow and 0.82% at ss_cold_rlow over 30 samples,
       against 1.0%, where each phase alone gives 2.2% to 3.2%.
     - ``make sensor-mismatch``: the sensed gm through the chopped search
       at tt, ss_hot_rlow and ss_cold_rlow, 30 samples each, with each
       phase's static figure beside it (``records/sensor_mismatch.txt``,
       from 83bd613).
   * - RV4-2
     - Kept one device a finger, the three-preamp comparator's 464 pair
       fingers would take a calibration run to about 1090 devices, and
       merging the sensor's load switches by role would lose the average
       of their per-instance length draws.
     - the drawing step misses its cost budget
     - With the chop the comparator is cut back to 87 fingers. The merge
       by channel length belongs to the drawing of the comparator and the
       sensor, which is not built yet.
     - Not covered yet, because the comparator and the sensor are not
       drawn.
   * - RV4-3
     - The comparator's 12 pF tail filter hung on the iref line through
       20 kohm, a slow mode of about 0.45 us that a wake from stand-by
       would have to recharge, and the benches drive iref from an ideal
       source on vdd.
     - wake time over budget; stand-by bench not buildable
     - The comparator's tails mirror a diode of its own, fed from the
       PMOS line of bias_ref while sense_en is high, with no filter. The
       vcas bypass and the stand-by bench's own iref supply belong to the
       modes, which are not built yet.
     - The comparator's part by ``strongarm_offset`` (``vbp_kick_mv``)
       and by row ``cal_first_decision``; the wake is not covered yet,
       because the modes are not built.
   * - RV4-4
     - The controller changes the code on the deciding edge and uses the
       decision made in the high phase before the next one, so the sensor
       has 310 ns, not 400 ns, and the settle figures were read a cycle
       late.
     - settling margin overstated about twofold
     - The calibration bench reads node A less node B at the instant the
       comparator's latch fires in every trial of the power-up and
       compares it with the static sweep at that code and phase. Over
       the five corners with ten samples each (``signoff sim`` of
       ``calibration`` at 6ac7d05, the 48 runs that gave figures), the
       largest error of any decision was 0.092 LSB (ff_hot_rhigh), with
       four cycles a trial.
     - ``decision_error_max_lsb`` of ``calibration`` at every corner and
       sample.
   * - RV4-5
     - Ten fixed seeds cannot resolve the offset limits within 10%, and no
       offset ran at an ff corner.
     - rows marked met give false assurance
     - Offset rows at ff_hot_rhigh and ff_cold_rhigh join those at tt,
       ss_hot_rlow and ss_cold_rlow, raw offset rows of each phase run at
       every corner, and a 50-sample record at every locked corner is
       kept outside CI. Over 50 samples at each
       corner the raw trip sigma is 0.32 to 0.43 mV in either phase,
       against 1 mV, and the offset that reaches the code is 0.0009 mV at
       most, the resolution of the bench.
     - ``make offset-record`` (``records/comparator_offset.txt``, from
       0aa98b6) and the offset rows of ``signoff/narrowgm.toml``.
   * - RV4-6
     - The search began before the bias had settled from the power-up:
       the comparator's filter on the iref line left the line 21 mV short
       at the first decision at ss_hot_rlow, about 4 LSB, which breaks the
       calibration row where the crossing lies a few codes below 32.
     - breaks the specification's calibration row inside its range
     - The comparator's bias is off the iref line and the controller waits
       six cycles after sense_en rises. In
       the same runs the first decision of each pass lay within 0.054 LSB
       of the static sweep (ff_hot_rhigh) and within 0.036 LSB at
       ss_hot_rlow, against 4 LSB before.
     - Rows ``cal_first_decision`` and ``cal_first_decision_mismatch``
       of ``calibration``, at most 0.1 LSB at every corner and sample.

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
in the table are from the schematic, in the final ``.ci/run`` that the
README's results come from.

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
     - ``sparam`` at every corner. The passive crossings outside CI are not
       run yet and are listed in ``signoff/pending``.
   * - DR-6
     - The kit draws channel length once per instance, so replicas built
       from one or two instances err by about 3% in sensed gm.
     - costs mismatch margin
     - M1, MA and MB are each 8 repeated kit instances with no ``m=``.
     - The ``s21_mismatch`` rows (10 samples). The 30-sample sensor run
       outside CI is not run yet and is listed in ``signoff/pending``.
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
       so the 200 um Icmp mirror gate is never recharged. The local step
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
     - A new trim is started by a low pulse on ``rst_n``. With the code held,
       ``retrim`` moved S21 by at most 0.63 dB over the temperature range
       and 0.92 dB over the supply range, so the README asks for a new trim
       after a change of 0.1 V or 100 C.
     - ``retrim`` at every corner: row ``retrim_recovered`` and the stretch
       rows on the held code. Trims at one extreme measured at every other
       pairing are not run yet and are listed in ``signoff/pending``.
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

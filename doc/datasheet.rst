narrowgm datasheet
==================

narrowgm is a 1.5 GHz low-noise amplifier for a GNSS receiver in IHP
SG13G2. It is a cascode common-source stage of ``sg13_lv_nmos`` with
inductive source degeneration, matched to 50 ohm at the input and tapped
capacitively into a 50 ohm load. At power-up a SAR controller sets the
6-bit bias DAC so that the transconductance of the input device, not its
current, lands on a target set by one ``rppd`` resistor. Two replicas of
the input device, with gates 66 mV apart, carry a current difference that a
StrongARM comparator weighs against a mirrored reference current, so the
trimmed gain holds within 1.5 dB over process, supply and temperature.
The sensor and comparator are powered down once the code is held.

The IP consists of the analog macro ``narrowgm`` (hand-written SPICE, core
drawn) and the controller ``sar_ctrl`` (SystemVerilog, placed and routed on
``sg13g2_stdcell``). A Verilog-A model of the trimmed amplifier, compiled by
OpenVAF, stands for the macro in system simulation.

Pins
----

Analog macro ``narrowgm``:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - rfin
     - RF input
     - 50 ohm input, DC blocked on chip by Cdc; the source must be DC
       grounded or AC coupled
   * - rfout
     - RF output
     - capacitive tap, drives a 50 ohm load, DC blocked
   * - vdd, vss
     - supply
     - 1.2 V nominal
   * - iref
     - input
     - reference current sunk by the IP, 20 uA nominal
   * - code0 to code5
     - input
     - DAC code from ``sar_ctrl``, CMOS levels
   * - sense_en
     - input
     - high powers the replicas, step network, Icmp sink and comparator
   * - clk
     - input
     - comparator clock (the controller clock); the comparator evaluates
       while clk and sense_en are both high
   * - cmp
     - output
     - comparator decision, high when gm is above target

Controller ``sar_ctrl``:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; a release starts a search
   * - cmp
     - input
     - from the macro's cmp, sampled on the rising clock edge after the
       high phase in which it was decided
   * - code[5:0]
     - output
     - DAC code, 6'b100000 in reset
   * - sense_en
     - output
     - low in reset, high during the search, low once done
   * - done
     - output
     - high while the code is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - iref
     - 18
     - 20
     - 22
     - uA
   * - clock frequency
     -
     - 10
     -
     - MHz
   * - source and load impedance
     -
     - 50
     -
     - ohm

Lg, Ls and Ld are lumped inductors of Q 10 outside the drawn core. The
figures below hold with the inductor model of ``circuits/inductor_q10.spice``.

Power-up and calibration
------------------------

The supply ramps with rst_n low. rst_n may be released at any time after
vdd has settled. The release passes a two-flop synchroniser, then the
controller raises sense_en, waits 8 cycles for the mirror and sensor to
settle, and tries each bit from the MSB down for 8 cycles, keeping it when
cmp is low. It then drops sense_en and raises done.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles after the release
   * - release synchronised, sense_en raised
     - 3
   * - settling
     - 8
   * - six trials
     - 48
   * - done raised, sense_en dropped
     - 59 (5.9 us at 10 MHz)

The bias settles through Rbias and Cdc after done. The calibration bench
starts its 1.5 GHz tone 1 us after done, when the supply current of two
successive clock periods differs by less than 0.5% (at most 0.40%, at
ss_hot_rlow). A search that ends on code 0 or 63 shows that the target
lies outside the DAC range; every corner trims to code 9 to 44.

Re-trim
-------

A trim holds for the supply and temperature at which it was taken. A low
pulse on rst_n makes the controller search again. The search must be
repeated after the supply has moved by more than 0.1 V or the temperature
by more than 100 C since the last trim. The README gives the runs behind
this rule.

Characteristics
---------------

Unless a row says otherwise, the figures are from ``signoff run
signoff/narrowgm.toml`` in the clean-clone CI run of commit 48b4706,
whose circuits, benches and core are those of this release, on the
**extracted core**: lna_core is Magic's capacitance
extraction of the drawn core, one device a finger, and every other block
is its schematic with estimated wire loads. Each corner is trimmed by the
SAR search through the transistor comparator. The model rows are from the
Verilog-A model, fitted at each corner in the same run.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - rppd, rsil / cmim
     - iref (uA)
   * - tt
     - tt
     - 1.2
     - 27
     - typ / typ
     - 20
   * - ss_hot_rlow
     - ss
     - 1.08
     - 125
     - bcs / wcs
     - 18
   * - ss_cold_rlow
     - ss
     - 1.08
     - -40
     - bcs / bcs
     - 18
   * - ff_cold_rhigh
     - ff
     - 1.32
     - -40
     - wcs / bcs
     - 22
   * - ff_hot_rhigh
     - ff
     - 1.08
     - 125
     - wcs / wcs
     - 22

.. list-table:: Per corner (extracted core, calibration and sparam benches)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_rlow
     - ss_cold_rlow
     - ff_cold_rhigh
     - ff_hot_rhigh
   * - trimmed code
     - 21
     - 44
     - 33
     - 9
     - 17
   * - S21 at 1.5 GHz (dB), at least 12
     - 14.22
     - 14.61
     - 14.27
     - 13.58
     - 13.96
   * - S21 with the code fixed at 20 (dB)
     - 14.10
     - 12.46
     - 12.81
     - 15.25
     - 14.32
   * - NF at 1.5 GHz, 290 K source (dB), at most 4.0
     - 1.84
     - 2.27
     - 1.47
     - 1.53
     - 2.31
   * - S11 at 1.5 GHz (dB), at most -7
     - -27.7
     - -22.0
     - -23.9
     - -36.0
     - -33.5
   * - least Rollet K, 0.1 to 10 GHz, above 1
     - 5.64
     - 5.51
     - 7.63
     - 6.03
     - 4.52
   * - calibration cycles, at most 80
     - 59
     - 59
     - 59
     - 59
     - 59
   * - code against the exhaustive sweep (LSB), at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tone gain after calibration (dB)
     - 14.17
     - 14.55
     - 14.23
     - 13.54
     - 13.89
   * - sensor and comparator current, sense_en low (uA)
     - 0.003
     - 0.129
     - 0.0001
     - 0.002
     - 0.864

Power after calibration is 5.24 mW at tt (at most 10 mW). Over the 10
mismatch samples at tt, the trimmed S21 lies from 14.01 to 14.43 dB with
codes 18 to 23, every SAR code equals its sweep's code, and the search
takes 59 cycles. With the thresholds of M1 and the
replicas raised 60 mV at tt, the re-trimmed S21 moves by 0.05 dB, against
3.54 dB lost on the fixed code (stretch row, at most 1 dB). Over 30
mismatch samples at tt (``make sensor-mismatch``, outside CI) the sensed
gm's sigma is 2.33% of its mean, against the 2.5% budget.

.. list-table:: Model (``model`` bench, same run)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_rlow
     - ss_cold_rlow
     - ff_cold_rhigh
     - ff_hot_rhigh
   * - S21 error, model against transistors (dB), at most 0.5
     - 0.16
     - 0.03
     - 0.10
     - 0.07
     - 0.09
   * - NF, model / transistors (dB)
     - 1.70 / 1.84
     - 2.13 / 2.27
     - 1.37 / 1.47
     - 1.41 / 1.53
     - 2.15 / 2.31
   * - IIP3 from the model (dBm), stretch, at least -10
     - 0.83
     - 9.67
     - 8.48
     - -2.53
     - 2.60

.. list-table:: Controller (``logic`` and ``flow`` benches, same run)
   :header-rows: 1

   * - Figure
     - Result
   * - failed checks of the controller bench around the model
     - 0 of 27 cases, two searches each, and both stuck comparators
   * - unknown outputs in the Icarus reset test
     - 0
   * - route violations
     - 0
   * - worst slack at 1.08 V 125 C / 1.32 V -40 C, 5% derate
     - 0.53 ns / 0.19 ns (hold)

Curves
------

The curves are drawn by ``doc/curves.py`` from the output folder of the
same CI run (the Touchstone and noise files that the ``sparam`` bench
writes at each corner, extracted core) and from the model record
``records/model_sweep.md``.

.. figure:: sparam_corners.png

   S21 and S11 of the trimmed amplifier at the five corners (extracted core).

.. figure:: nf_corners.png

   Noise figure for a 290 K source at the five corners (extracted core).

.. figure:: rollet_k_corners.png

   Rollet K from 0.1 to 10 GHz at the five corners (extracted core).

.. figure:: model_temperature.png

   S21 at 1.5 GHz from the model against temperature at 1.08, 1.2 and
   1.32 V, trimmed and with the code fixed at 20, and the trimmed code
   (model fitted at tt; it moves away from 27 C only through its fitted
   coefficients).

Layout
------

The drawn core holds M1, its cascode M2, the DAC output mirror Mb and the
replicas MA and MB with their cascodes, 97.1 um x 24.9 um. The MA and MB
units stand around the eight M1 units in mirrored rows, so that their
centroids coincide with M1's.

.. figure:: lna_core_layout.png

   lna_core as drawn by ``layout/lna_core.py`` from the kit's PCells.

Verification status
-------------------

``signoff run signoff/core.toml`` and ``signoff run signoff/narrowgm.toml``
both gave SIGNOFF PASS in the CI run named above, and only SIGNOFF PASS is
signed off. ``signoff/pending`` lists one project budget still missed, the
CPU time of a calibration run (718 to 855 s in that run against the plan's
240 s), with its three attempts in ``doc/failures.rst``.

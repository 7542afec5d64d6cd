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
The search runs twice, the second time with the sensor chopped, and the
held code is the mean of the two, so the sensor's and the comparator's
offsets cancel. The sensor and comparator are powered down once the code
is held.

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
   * - chop
     - input
     - low: Istep into gate_b and Icmp from node A; high: Istep into
       gate_a and Icmp from node B, which reverses the sensor's signal
   * - strobe
     - input
     - latched while clk is low; the comparator evaluates in the clk high
       phase that follows a latched high strobe
   * - clk
     - input
     - the controller clock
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
   * - chop
     - output
     - low in reset and in the first pass, high in the second, low once
       done
   * - strobe
     - output
     - high in the cycle before each decision cycle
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
controller raises sense_en and waits 6 cycles for the bias to settle from
the ramp. The first pass tries each bit from the MSB down for 4 cycles with
chop low, keeping it when cmp is low. chop then rises and the code returns
to 32 for 4 cycles, and the second pass keeps a bit when cmp is high. The
held code is the mean of the two pass codes, rounded half up. The
controller then drops sense_en and chop and raises done. The comparator is
clocked only in the last cycle of each trial.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles after the release
   * - release synchronised, sense_en raised
     - 3
   * - settling
     - 6
   * - first pass, six trials
     - 24
   * - chop raised, code 32, settling
     - 4
   * - second pass, six trials
     - 24
   * - held code set, done raised, sense_en and chop dropped
     - 61 (6.1 us at 10 MHz)

The bias settles through Rbias and Cdc after done. The calibration bench
starts its 1.5 GHz tone 0.6 us after done, when the supply current of two
successive clock periods differs by less than 0.5% (at most 0.077%, at
ff_hot_rhigh). A pass that ends on code 0 or 63 shows that the target,
with the sensor's offset of that pass, lies outside the DAC range.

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
signoff/narrowgm.toml`` in the clean-clone CI run of commit ad2db23,
whose circuits, benches and core are those of this release, on the
**extracted core**: lna_core is Magic's capacitance
extraction of the drawn core, one device a finger, and every other block
is its schematic with estimated wire loads. Each corner is trimmed by the
chopped SAR search through the transistor comparator. The model rows are from the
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
     - 20
     - 43
     - 33
     - 9
     - 16
   * - S21 at 1.5 GHz (dB), at least 12
     - 14.10
     - 14.50
     - 14.33
     - 13.63
     - 13.76
   * - S21 with the code fixed at 20 (dB)
     - 14.10
     - 12.41
     - 12.88
     - 15.30
     - 14.25
   * - NF at 1.5 GHz, 290 K source (dB), at most 4.0
     - 1.81
     - 2.23
     - 1.43
     - 1.49
     - 2.28
   * - S11 at 1.5 GHz (dB), at most -7
     - -29.4
     - -23.4
     - -25.5
     - -31.3
     - -34.3
   * - least Rollet K, 0.1 to 10 GHz, above 1
     - 5.27
     - 5.13
     - 6.89
     - 5.59
     - 4.30
   * - calibration cycles, at most 80
     - 61
     - 61
     - 61
     - 61
     - 61
   * - code against the chopped static sweep (LSB), at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - first decision of each pass against the static sweep (LSB)
     - 0.008
     - 0.034
     - 0.005
     - 0.004
     - 0.052
   * - tone gain after calibration (dB)
     - 14.05
     - 14.45
     - 14.30
     - 13.59
     - 13.70
   * - sensor and comparator current, sense_en low (uA)
     - 0.003
     - 0.202
     - 0.0001
     - 0.003
     - 0.930

Power after calibration is 5.16 mW at tt (at most 10 mW). Over the 10
mismatch samples at tt, the trimmed S21 lies from 14.13 to 14.26 dB with
codes 19 to 23, every code lies within 1 LSB of its chopped static sweep,
and the search takes 61 cycles. With the thresholds of M1 and the replicas
raised 60 mV at tt, the re-trimmed S21 moves by 0.08 dB, against 3.61 dB
lost on the fixed code (stretch row, at most 1 dB). Over 30 mismatch
samples at tt, ss_hot_rlow and ss_cold_rlow (``make sensor-mismatch``,
outside CI, from commit 83bd613), taken through the chopped search and the
clocked comparator, the sensed gm's sigma is 0.71%, 0.58% and 0.82% of its
mean, against 1.0%, where either phase alone spreads by 2.2% to 3.2%.

The comparator's trip sigma over 50 mismatch samples at every locked
corner (``make offset-record``, outside CI, from commit 0aa98b6) is 0.32
to 0.43 mV in either phase, against 1 mV, and the offset that reaches the
code, half the difference of its trips in the two phases, is at most
0.0009 mV, against 0.29 to 0.45 mV by corner. A 10 uV input is decided
within 1.7 ns of the clock.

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
     - 0.05
     - 0.10
     - 0.07
     - 0.07
   * - NF, model / transistors (dB)
     - 1.67 / 1.81
     - 2.09 / 2.23
     - 1.34 / 1.43
     - 1.38 / 1.49
     - 2.12 / 2.28
   * - IIP3 from the model (dBm), stretch, at least -10
     - 0.81
     - 10.04
     - 7.54
     - -2.28
     - 2.60

.. list-table:: Controller (``logic`` and ``flow`` benches, same run)
   :header-rows: 1

   * - Figure
     - Result
   * - failed checks of the controller bench around the model
     - 0 of 27 cases with comparator and sensor offsets of 3 LSB or more,
       two searches each, and both stuck comparators
   * - unknown outputs in the Icarus reset test
     - 0
   * - route violations
     - 0
   * - worst slack at 1.08 V 125 C / 1.32 V -40 C, 5% derate
     - 0.54 ns / 0.19 ns (hold)

Curves
------

The curves are drawn by ``doc/curves.py`` from the output folder of the
same CI run (the Touchstone and noise files that the ``sparam`` bench
writes at each corner, extracted core) and from the model record
``records/model_sweep.md``, which was made on the core before its
re-arrangement and not made again.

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
replicas MA and MB with their cascodes, 105.1 um x 29.1 um. Every M1, MA
and MB unit is eight fingers of 2.5 um, and the MA and MB units are
interleaved among the twenty M1 units in two mirrored rows, so that their
centroids lie within 0.25 um of M1's and their second moments within
0.22% of M1's. The cascodes are drawn in 5 um fingers.

.. figure:: lna_core_layout.png

   lna_core as drawn by ``layout/lna_core.py`` from the kit's PCells.

Verification status
-------------------

``signoff run signoff/core.toml`` and ``signoff run signoff/narrowgm.toml``
both gave SIGNOFF PASS in the CI run named above, and only SIGNOFF PASS is
signed off. Every locked row is met. The project's own list
``signoff/pending`` holds what is still missed outside signoff's checks:
the CPU time of a calibration run at ff_cold_rhigh and of the one run that
is made again after a stop at trtol 7, and the sensor and comparator off
current of 1.007 uA at two hot high-supply crossings against 1 uA, with
their attempts in ``doc/failures.rst``.

Design failures
===============

Each entry records a failure met while the design was built, its cause and
the fix that is in the design now. Figures are from the schematic, from the
bench named in the entry, run with ``signoff sim`` at the corner given.

Drift check rejected a working shift
------------------------------------

The drift bench first accepted the 60 mV threshold shift when M1's current
fell by 0.7 to 1.3 times gm x 60 mV at the fresh code. At tt the current
fell by 0.71 times that estimate, on the edge of the window. The cause is
that gm itself falls by about a third over the shift, so the tangent at the
fresh point overestimates the drop. The check now requires the drop to lie
between the tangent estimates at the two ends of the shift (gm after the
shift x 60 mV, less 10%, and fresh gm x 60 mV, plus 10%).

Control-section vectors lost between analyses
---------------------------------------------

The first drift deck stopped with ``&fresh: no such variable``. A vector
made with ``let`` after an analysis belongs to that analysis's plot and is
not found once the next analysis has run. Vectors that a search keeps across
analyses are now made before the first analysis, in the const plot, where
later ``let`` lines update them in place.

Replica cascodes in triode at ff_hot_rhigh
------------------------------------------

With PMOS enable switches between the replica drains and the rsil loads, the
least VDS - Vdsat of the replica cascodes at code 63 was -0.083 V at
ff_hot_rhigh (``sensor_transfer``). The switches took 0.11 V of headroom
without adding signal. The switches now sit on the supply side of the loads,
where their resistance is part of the load and adds to the signal, and the
rsil was shortened to keep the total drop. The margin is now 0.090 V at that
corner.

vbias step at power-down
------------------------

At ff_hot_rhigh the Istep sink, a plain 1:1 mirror of the iref diode, sat in
triode because the diode's Vdsat (0.40 V) was above gate_a (0.39 V). The
sink ran 4% low, the difference flowed into vbias, and vbias stepped by
0.60 mV when the sensor powered down. The sink is now a cascoded low-voltage
mirror with a drain switch, and the step is 0.135 mV.

Sensor current when off
-----------------------

The sensor drew 5.6 uA with sense_en low at ff_hot_rhigh, against 1 uA,
mostly through the long sink devices and a single enable switch at 125 C.
The local reference switch is now a stacked pair, the sink gate is pulled
down when off, and the sink drain has its own switch. The off current is
0.709 uA at ff_hot_rhigh in the final CI run of the schematic.

Icmp against Istep followed the DAC's PMOS line
-----------------------------------------------

Istep was mirrored from vbp, whose NMOS feed in bias_ref has its drain at
vbp rather than at the iref diode's voltage. The ratio then moved from 49.2
to 50.5 over the corners. Istep now comes from a local PMOS reference fed by
two copies of the iref diode at the same drain voltage as the Icmp mirror,
and the ratio stays within 49.68 to 50.12 over the corners in the final CI
run of the schematic.

Trim three codes below the static crossing
------------------------------------------

At tt the SAR search through the comparator (``sparam``) ended on code 17
while the static crossing (``sensor_transfer``) of node A and node B lay between codes 20 and 21. At the
clock edge the StrongARM's input pair kicked node A and node B by about
4 mV (a transient of the ``sparam`` deck held at code 19), unequally because drain_a also carries the Icmp branch, and the
comparator decided during the kick. A 6 pF cmim on each input node cuts the
kick, and the search now ends on code 20, the static crossing.

First-cut comparator offset
---------------------------

The first comparator was a plain StrongARM latch with a 96 um2 input pair.
A 5 mV threshold shift on one latch device moved the input offset by 4.4 mV
with the inputs at vdd - 0.3 V (``strongarm_offset`` at tt), which puts the
latch's share of the offset sigma near 4.8 mV against the 1 mV budget. With
the inputs within 0.1 V of vdd the input pair leaves saturation about when
the latch turns on, so the pair gives the latch little gain. Two
resistor-loaded preamps now sit ahead of the latch, which fires on a clock
delayed by about 10 ns. The offset sigma over 10 samples is 0.47 mV.

Comparator output glitch at ff_hot_rhigh
----------------------------------------

At ff_hot_rhigh both latch nodes paused near 0.44 V on a decision, so the
set and clear inverters rose together and the output glitched for about
1 ns. The set and clear inverters now have a low threshold and the latch
PMOS devices are twice the NMOS width.

Sweep stopped at ss_cold_rlow
-----------------------------

The 64-code sweep of ``calibration`` stopped with "timestep too small" at
code 16 at ss_cold_rlow, 9.78 ns into the trial, in the quiet time before
the clock edge (``signoff sim`` of the bench as it first landed). Each
trial re-parsed the netlist through ``reset`` and started its clock at
20 ns. The trial now starts its clock at 1 ns and reads the decision at
21.5 ns, and the sweep sets each code by altering the code sources in
place with ``noopiter``. The sweep then runs at every corner with the same
decisions as the old trial at every code.

Supply current still settling at the tone
-----------------------------------------

The supply current moved by 0.70% at tt and 1.4% at ss_hot_rlow between
two 100 ns windows before the tone (``calibration``, schematic). The cause
is the iref line. When sense_en falls, the drain of the 200 um Icmp mirror
collapses and kicks the iref line down by 47 mV, so the DAC current dips,
vbias dips by 20 mV and the M1 gate follows through Rbias and Cdc, with a
time constant of 90 to 140 ns. The tone now starts 1 us after done, power
is taken over the last two clock periods, and the bench fails when those
two windows differ by more than 0.5%. They differ by at most 0.19%
(ff_hot_rhigh).

Clock edge counted before the reset release
-------------------------------------------

``cal_cycles`` read 60, one of them a clock edge 0.25 ns before the reset
release. The release now sits in the middle of a clock low phase, and the
count is 59: two synchroniser edges, one edge out of idle, eight settle
edges and six trials of eight.

Figures split by an ngspice note
--------------------------------

Two of 30 samples of the sensor mismatch run on the extracted core failed
with "the sensor run printed no istep_sink_ua". ngspice wrote a note on
gmin stepping to stderr in the middle of the line that printed the figure,
because the bench sent stdout and stderr to one file. The benches now keep
ngspice's stderr in a file of its own and read it after stdout.

Sensor rows not measured at the cold corners
--------------------------------------------

With the sensor bench as a command bench, signoff reported
``sensor_off_current`` as not measured at ss_cold_rlow and ff_cold_rhigh
(1.7e-5 and 6.6e-4 uA against 1 uA) and ``vbias_step`` at ss_hot_rlow
(0.0057 mV against 0.5 mV), taking values that far below their limits for
a missing unit prefix. The values are leakage and a small step, printed in
the units of the rows, and the bench now lists both figures in
``as_printed``.

Geometry bench refused by signoff
---------------------------------

The first ``layout_rules`` bench of ``signoff/core.toml`` read the GDS
alone, and signoff gave its figures no value because the command never
read the netlist it was given. The script now counts the gate fingers on
``gate``, ``gate_a`` and ``gate_b`` in that netlist and fails unless they
equal the fingers it finds in the GDS, so its figures are those of the
layout that was extracted and simulated.

Sweep trial stopped on one mismatch sample
------------------------------------------

In the first CI run with the extracted core, the calibration sweep of
mismatch sample 9 at tt stopped with "timestep too small" at 10.26 ns of
the trial at code 10, near the latch edge, with trouble reported at node
vdd, so ``cal_cycles_mismatch`` and ``cal_code_error_mismatch`` had no
value. The trial then allowed steps of up to 2 ns; the same code ran
through with steps of up to 0.5 ns. A stopped trial is now run once more
with a 0.1 ns step, and the bench accepts a stop only where that repeat
follows it. Any other stop, or a repeat that stops again, fails the bench.
The first attempt uses ngspice's default largest step again, which cost no
more time than 2 ns in the earlier timing runs.

Sensed gm mismatch above its budget
-----------------------------------

The 30-sample sensor run at tt (``make sensor-mismatch``) gave a sigma of
3.79% of the mean for M1's gm at the code the sensor picks on the
schematic, and 2.87% on the extracted core, against the 2.5% budget. The
MA against MB threshold draw over the 50 mV step is about 2.4% of gm, the
length draw between the replicas about 1.3% on the schematic (one draw per
instance) and much less on the extracted core (one draw per finger), the
step 0.7% and Icmp against Istep 0.5%. No fix is made yet. About 1.5 times
the replica area, with Icmp and the rsil loads scaled to keep the target
and the headroom, would meet the budget. The trimmed S21 of the 10-sample
run stays within the spread rows, and the miss is listed in
``signoff/pending``.

Off current over its budget at 1.32 V
-------------------------------------

At the crossing ff_hot_rhigh_hv (ff, 1.32 V, 125 C, high passives) the
sensor and comparator drew 1.061 uA with the sensor off, against 1 uA, and
1.052 uA at ff_hot_rlow_hv (``make crossings``). It is subthreshold and
junction leakage of the sensor's PMOS switches and mirrors and of the
comparator with its clock low, the same cause as the 1.002 uA at the
locked ff_hot_rhigh. No fix is made yet, and the goal is listed in
``signoff/pending``.

Model gm law off by 10% at low current
--------------------------------------

The first model took M1's gm from a square law joined to velocity
saturation, I = beta/2 vov^2 / (1 + theta vov). Fitted to the operating
points of the extracted core at eight codes, it missed gm against current
by 9.8% rms at tt, most at the low codes, where M1 runs near weak
inversion (gm/ID about 11 S/A). The overdrive now joins the square law to
weak inversion through a slope factor n, and the same points fit to 1.0%
rms (``law_rms`` of the ``model`` bench).

Model S21 high and S11 far off without the gate parasitics
----------------------------------------------------------

With Cgs, Cgd and the passives alone, the model read S21 0.4 dB above the
transistors at tt and S11 11 dB away. The extracted core has a gate
resistance and 13 fF of direct gate-drain capacitance that the first
model lacked, and together they move the input match. Both are now fitted
from the core's admittances, which brought the S21 error to 0.15 dB at tt.
S11 is still 4 to 8 dB less deep in the model than on the transistors,
which no row judges.

Noise figure curve read from the integrated plot
------------------------------------------------

When ``sparam`` first swept .noise from 1 to 2 GHz, the bench failed with
"no plot named like 'Noise Spectral Density'", because a swept .noise
leaves its integrated-noise plot current and ``write`` saved only that
one. The deck now selects the previous plot, the densities, before
writing. The noise figure at 1.5 GHz read the same as with the single
point (1.848 dB at tt).

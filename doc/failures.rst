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
step 0.7% and Icmp against Istep 0.5%.

The gm target is Icmp / (2 Istep Rstep) = 25 / Rstep with Icmp = 50 Istep,
so Istep and Icmp can grow together without moving it, and the threshold
draw then counts against a larger step. Three attempts, each run as
``signoff sim records/crossings.toml sensor_transfer --corner tt --samples 30``
on the extracted core, with ``signoff sim signoff/narrowgm.toml
sensor_transfer --corner ff_hot_rhigh`` for the drain offset:

1. Istep 1.5 x iref, Icmp 75 x iref (75 mV step): sigma 2.10%, but the
   replica drains sat 48.97 mV from M1's at ff_hot_rhigh against the
   50 mV of row ``sensor_drain_offset``, and the headroom at code 63 fell
   to 0.059 V. The larger current difference moves the replica cascodes'
   sources apart. Not kept.
2. Istep 1.32 x iref (33 reference fingers against 25 a unit), Icmp
   66 x iref, the step resistors drawn at four times their area: sigma
   2.22% and drain offset 43.9 mV at ff_hot_rhigh, but Icmp / Istep fell
   to 49.66 there (row 49.5 to 50.5), because 25 fingers a unit at the old
   finger width ran the PMOS reference at a lower density and moved the
   drain voltage of the Icmp mirror's feed. Not kept.
3. As 2, with the reference at its old density (25 fingers of 2.56 um a
   unit): sigma 2.33%, drain offset 44.0 mV and Icmp / Istep 49.99 at
   ff_hot_rhigh. Kept. The planted Icmp fault is now one finger short of
   66.

Off current over its budget at 1.32 V
-------------------------------------

At the crossing ff_hot_rhigh_hv (ff, 1.32 V, 125 C, high passives) the
sensor and comparator drew 1.061 uA with the sensor off, against 1 uA, and
1.052 uA at ff_hot_rlow_hv (``make crossings``), and 1.0017 uA at the
locked ff_hot_rhigh. The comparator's share (0.293 uA at ff_hot_rhigh) was
the mean supply current 25 to 45 ns after a falling clock edge, while the
preamp tail nodes, left floating by their tail switches, still charged
through the input pairs in weak inversion. With the sensor off, logic_io
holds the clock low for as long as sense_en is low, so that charge is not
an off current. The operating point with the clock low, each latch state
held by .ic, gave 0.141 and 0.124 uA at ff_hot_rhigh (a standalone deck
of the comparator on the ff_hot_rhigh models), of which the latch tail and its precharge path carry 33 nA, the
two preamp tails 30 nA and the output gates most of the rest.
``strongarm_offset`` now reads the current at the end of a 2 ns run from
that operating point, in both latch states, and ``signoff sim`` gave
0.141 uA at ff_hot_rhigh. With the larger step of the sensor (above),
``make crossings`` gives a total of 0.864 uA at ff_hot_rhigh and 0.923 uA
at most over the crossings, at ff_hot_rhigh_hv and ff_hot_rlow_hv.

Fault run stopped on an unconverged operating point
---------------------------------------------------

In the CI run of the planted fault ``rl_half_length``, ``sparam`` at
ss_cold_rlow stopped: the operating point of its first SAR trial failed
through gmin and source stepping ("trouble with node vdd"), and the bench
failed, so signoff counted the fault as not caught. RL does not move the
DC solution (Ld shorts it); the comparator's output latch is bistable and
its operating point converged or not by chance. ``tb_fixed_code.sp`` now
seeds the latch with .nodeset, which the first clock edge overwrites, and
the patched copy read 11.76 dB at ss_cold_rlow and the unpatched 14.27 dB
with the same code, 33 (``signoff sim ... sparam --corner ss_cold_rlow``). In
the CI run of 48b4706 signoff caught the fault on row ``s21`` at four
corners (11.30 dB at ff_cold_rhigh).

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

Calibration run over its CPU budget
-----------------------------------

With the extracted core a calibration run took 640 to 877 CPU s in two CI
runs against the plan's 240 s: 416 to 602 s for the power-up transient
and the rest for the 64-code sweep. The extracted core has one device a
finger, 598 in all, and device evaluation took 92% of the time. Three
attempts, the second and third timed on the power-up deck of ``signoff
sim ... calibration --corner tt`` (512 s, 34988 time points, 8397
rejected):

1. Leaner trials and power-up (trials clocked from 1 ns and read at
   21.5 ns, the sweep altering the code sources in place, the reset
   released at the end of the supply ramp, steps of up to 5 ns): about a
   fifth less. Kept.
2. Trapezoidal integration: 13251 time points, but the run stopped at
   4.4 us on "timestep too small". A larger first step, a larger largest
   step, ``trtol=20`` and ``itl4=40`` each left the 34988 time points
   unchanged, because ngspice sets trtol to 1 whenever the circuit holds
   an XSPICE device, here the controller's d_cosim and bridges. Not kept.
3. ``set xtrtol=7``, the factor of every bench without an XSPICE device,
   up to the last idle period: 18705 time points and 318 s for the whole
   run at 7, with the same code, cycle count, idle currents and power.
   The 1.5 GHz tone then read 13.86 dB in place of 14.06 dB, with steps of
   22 ps in place of 11 ps, so the run stopped 100 ns before the tone and
   resumed at trtol 1, which gave 14.056 dB again. In the CI run of that
   change the power-up took 323 to 382 s at the five corners, but two of
   the ten mismatch samples at tt stopped on "timestep too small" (at 4.0
   and 4.5 us, near a latch edge), so ``cal_cycles_mismatch`` had no value
   for them. Not kept; the power-up runs at trtol 1 again.

The sweep's 64 trials (about 300 s at tt) already run at trtol 7. The
calibration run still misses the plan's 240 s, and the miss is listed in
``signoff/pending`` with its best figure.

The next attempts, after the replicas were interleaved, each timed at tt
with ``signoff sim ... calibration``:

4. A search of 31 cycles (four settle and four hold cycles, from the
   measured settling below), a trial clocked from 0.2 ns and read at 18 ns,
   a tone window of six periods, the charge balance on the iref line and a
   wait of 0.6 us before the tone, on the old core: 776 s to 605 s, with
   the power-up at 316 s. The shorter trial saved only 2% of the sweep's
   iterations, because a trial's cost sits in the clock edge, the latch
   and the operating point. Kept.
5. The cascodes in 5 um fingers, 144 fewer extracted devices: 424 s
   (power-up 216 s, sweep 208 s), with the comparator of the first
   landing. Kept. The three-preamp comparator (below) then raised the run
   to 602 s at tt and 539 s at ss_hot_rlow, because its larger stages
   switch at every clock edge.
6. The comparator clocked only in the decision cycle of each trial, with
   a registered strobe from the controller and a clock-gating cell in
   place of logic_io's AND gate: in a scratch power-up at tt on the old
   core, 41007 iterations against 63409 and 198 s against 314 s, with the
   same code, six decisions and the same idle currents. Not kept, because
   it adds a pin to the top level, and the sweep alone stays near 300 s.

The run still misses 240 s, and ``signoff/pending`` gives the best figure.
A run below it needs fewer simulated devices than Magic's one device a
finger.

Second moment of the replicas out of reach on 18 units
------------------------------------------------------

With two mirrored rows of 18 equal units (ten M1, four MA and four MB a
row), no order brought the second moments of MA and MB about M1's
centroid within 1% of M1's. An exhaustive search over the orders gave
about 1.1% at best, because the squared offsets of four units, counted in
half-pitches, add to 4 modulo 8 and cannot reach the mean. The rows now
have a spare eight-finger unit with every terminal on vss, which makes 19
slots, and the order ``A B M M M spare M M B M A M B A A B M M`` reaches
0.22% (``layout_rules`` of ``signoff/core.toml``).

Spare unit vias too short
-------------------------

The first drawing of the spare unit had 32 DRC errors of rule M1.b,
because its via pads stopped 0.10 um below its vss Metal1 plate. The pads
now reach the plate.

Gate port over its window after the re-arrangement
--------------------------------------------------

The first extraction of the interleaved core gave 739.8 fF at the gate
port (``core_gate_cap``, tt), above the row's 620.7 to 720.7 fF, with
76 fF of gate wiring against 34 fF before. Three parallel gate buses in
the middle channel added 28.5 fF to gate_a and gate_b, d1 crossed the gate
in every column and the gate plates were whole. A narrower gate bus spaced
further from the replica buses, the inner nets joined once in a gap,
0.5 um Metal3 legs and two straps for each M1 unit gave 699.9 fF, with
about 53 fF of wiring. The match was re-centred on that extraction.

Input resonance moved with the new gate port
--------------------------------------------

With Lg at 16.5 nH the S11 minimum on the re-arranged core lay at
1.487 GHz at tt (``sparam``), inside the 1.45 to 1.55 GHz budget but off
its centre. Lg of 16.0 nH puts it at 1.515 GHz, with S11 -29.4 dB at
1.5 GHz.

Supply current near its settle limit at 125 C
---------------------------------------------

After the first fix of the iref line (above) the supply current still moved
0.40% between the last two clock periods before the tone at ss_hot_rlow and
0.38% at ff_hot_rhigh, against the bench's 0.5%. The iref line dipped
42 mV at tt and 65 mV at ss_hot_rlow when the Icmp mirror's drain
collapsed, and recovered with 113 and 157 ns. That pole in cascade with the
90 to 140 ns of the M1 gate kept the current moving after 1 us. XMNX, a
device with its gate on the iref line and its source and drain on
sense_enb, now gives up an equal channel charge on the same edge and takes
it back at power-up. A 44 um device left a 34 mV dip and an 88 um one
4.7 mV. At 96 um the dip is 0.3 mV at ss_hot_rlow, and the check reads
-0.040% there 0.6 us after done (``calibration``, old core). The device
was first placed right after XMNI, where the planted Icmp fault applied
only with fuzz; it now sits below the load straps.

Comparator preamps under-settled
--------------------------------

With the preamp tails switched off between decisions, the sources of the
first pair floated up, and they carry about 2.4 pF a device. The tail then
slewed them down for about 10 ns, so the preamps were 40 to 60% settled
when the latch fired (``strongarm_offset``, tt). Every stage now runs at
about six times iref.

Comparator tail mirrors kicked the iref line
--------------------------------------------

Tail mirrors of 4 um length switched on and off with the clock and traded
their channel charge with the iref line, 0.30 mV at the line in
``strongarm_offset``. The mirrors are now 1 um long, behind a resistor and
12 pF on their gate line.

Comparator leakage with the clock low
-------------------------------------

Thin-oxide tail switches of the width the tail current needs leaked
2.23 uA at ff_hot_rhigh with the clock low, against the 1 uA the sensor and
comparator share. Thick-oxide switches below the mirrors leak 0.116 uA. A
latch tail of 4 um by 0.5 um then raised the figure to 0.285 uA, so the
tail went back to 0.13 um length at 1.5 um width (0.093 uA).

Comparator load and stage mismatch
----------------------------------

rppd loads of 2 um by 20 um gave 0.17 mV of offset at ss_hot_rlow, as much
as the input pair, and were enlarged to 8 um by 80 um (0.047 mV). rsil
loads on the second and third stages rose 63% at ff_hot_rhigh and cut the
gain at the cold corners, so those stages have rppd loads with larger
drops, which more than doubled the gain at ss_cold_rlow.

Comparator output glitch with the larger latch
----------------------------------------------

With the larger latch the latch nodes paused at 0.41 to 0.44 V, below the
threshold of the set and clear inverters, and the output crossed twice
near the trip point at ss_hot_rlow and in sample 7 at ss_cold_rlow. Wider
pull-downs in those inverters and a 1.5 um latch tail removed it, and the
offset bench now counts the output crossings of every trial. A 2 um by
0.5 um latch tail had left the latch unresolved at ss_hot_rlow.

Comparator decision late at ff_hot_rhigh
----------------------------------------

The three-preamp comparator decided 15.6 ns after the clock at
ff_hot_rhigh, later than the 15.1 ns that the trials allow for. The latch
clock resistor was shortened from 170 to 134 um, and the decision comes
at 13.60 ns.

Latch kickback on the third stage
---------------------------------

At the decision the latch pair's gate-drain charge pulled the third
stage's output from 1.49 to 0.55 mV for a 0.1 mV input. A cmim from each
latch drain to the opposite gate, about the gate-drain charge of the pair,
brought the offset sigma over 20 seeds at ss_hot_rlow from 0.59 to
0.43 mV. More capacitance on the third stage's outputs or a larger latch
pair did not help.

Comparator offset over budget at ss_hot_rlow
--------------------------------------------

The offset sigma must be at most 0.34 mV at ss_hot_rlow, 0.4 LSB of the
0.85 mV a code that the sensor gives there. Three attempts, each
``signoff sim signoff/narrowgm.toml strongarm_offset --corner
tt,ss_hot_rlow,ss_cold_rlow --samples 10``, at vdd - 0.065 V and
vdd - 0.165 V:

1. Two preamps, 4 um by 4 um tail mirrors with thin drain-side switches,
   pairs of 256 um by 4 um and 192 um by 1 um: 0.861 and 0.846 mV (tt
   0.363 mV, ss_cold_rlow 0.366 mV).
2. Three preamps, rsil loads on the second and third, a larger pair and
   latch: 0.407 and 0.400 mV (tt 0.207 mV, ss_cold_rlow 0.306 mV).
3. The design as built, with rppd loads, neutralised latch inputs and a
   narrow latch tail: 0.385 and 0.405 mV (tt 0.232 and 0.239 mV,
   ss_cold_rlow 0.281 and 0.286 mV). Kept.

The preamp gain is set by its drop over n Ut, and at 125 C with low rppd
it falls from 60 at tt to 17, so the latch's share reaches the input. The
two rows at ss_hot_rlow stand in ``signoff/pending``. A 20-seed run of an
earlier version of the third attempt gave about 0.43 mV there, so the
ten fixed seeds are somewhat favourable.

Comparator tails unbiased during the power-up
---------------------------------------------

The tail gate line was first filtered by 0.49 Mohm and 12 pF, 6 us. The
offset bench and the trials start from an operating point and did not see
it, but in the power-up the line was still charging during the search, and
``calibration`` at ss_hot_rlow trimmed to code 7 against the sweep's 43,
with a tone gain of 9.67 dB. The resistor is now 20 kohm (240 ns), and
the same run trims to 43, equal to the sweep, at 14.45 dB.

Comparator latch slow at ss_hot_rhigh_lv
----------------------------------------

At the crossing ss_hot_rhigh_lv (ss, 1.08 V, 125 C, high rppd and rsil),
``strongarm_offset`` stopped in ``make crossings``: in two trials of its
binary search, which lie within a few uV of the trip point, the latch
nodes had not split by 80% of vdd 19 ns after the clock. The preamp gain
is lowest there, so the latch starts closest to balance. In the whole
circuit the trim at that crossing ends on code 28, one below the
sensor's static crossing, as at every locked corner, so the search is not
misled. The case is not mended and stands in ``signoff/pending``.

NMOS switch at the Istep source
-------------------------------

The first chopped sensor steered the Istep source to gate_a or gate_b
through NMOS switches with vdd on their gates. At ss_cold_rlow the gates of
the replicas sit at 0.63 to 0.67 V, and with body effect the switch passed
0.36 uA of the 23 uA, so phase 1 found no crossing in ``sensor_transfer``
(node A below node B up to code 63). The source now steers through PMOS
switches, which its own drain voltage keeps well on.

Sense and chop switches stacked on the Istep sink
-------------------------------------------------

With the sense_en switch and the chop switch both above the sink's cascode,
the upper switch dropped about 100 mV and left XMKK 48 mV of room at
ss_cold_rlow, 9 mV at ff_hot_rhigh. The sense_en switch now sits below the
cascode, where it drops about 3 mV, and a copy of it (XSWKR) in the
reference leg keeps the two mirror drains equal. XMKK has 89 mV at
ss_cold_rlow.

Sensor bench too slow in two phases
-----------------------------------

The first two-phase ``sensor_transfer`` took 49 s at ss_cold_rlow, 21
operating points of about 1.2 s each after ``alterparam`` and ``reset``.
The codes are now set by ``alter`` on the code sources with ``.option
noopiter``, the second phase searches outward from the first phase's code,
and the operating point at the crossing is reused. The bench takes 13 to
27 s over the corners.

Chop settling read at the wrong code
------------------------------------

The chop step transient of ``sensor_transfer`` ran at the second phase's
code whenever its search had already left the circuit there, because the
code was set only where a new operating point was taken. The bench's check
that the step settles before the end of its run failed on a scratch run
with MA's threshold moved 6 mV. The code is now set before the transient in
every case.

Controller build stopped on an unused bit
-----------------------------------------

The first two-pass sar_ctrl made the held code by slicing a sum one bit
wider than the code, and Verilator's ``-Wall`` stopped the ``make cosim``
build on the unused low bit. The operands are now widened inside a size
cast, and the shift takes the bits it needs.

Strobe miscounted at the end of a search
----------------------------------------

The controller bench counted the strobe's falling edges only before done,
so a strobe held one cycle too long at the last trial would have passed.
Falls are now counted up to 5 ns after done, and the bench expects exactly
twelve strobes a search.

Controller bench over its CPU time
----------------------------------

With two passes and the offset cases, the controller bench first took
10.4 s against 8.8 s before. The window of each search was cut from 85 to
72 cycles, which still catches a search longer than the 64 cycles allowed,
and the bench takes 8.5 s.

Comparator tails at twice their current
---------------------------------------

The first cut-back comparator sized its tail mirrors for 4 iref against a
diode fed with iref/2, so every tail ran at twice its current. The load
drops doubled and the first pair left saturation at ff_hot_rhigh. The tails
are now 2 iref, four times the diode.

Comparator with rppd loads
--------------------------

With rppd loads the first pair lost saturation at ff_hot_rhigh with its
inputs at vdd - 0.065 V (VDS 0.074 V, gain 1.5), while the gain at
ss_hot_rlow was only 2.2, because iref times an rppd resistance is largest
at ff and smallest at ss. The loads are now PMOS devices in triode, whose
resistance follows the room the input pair leaves. The raw offset sigma at
ss_hot_rlow fell from about 0.8 mV to 0.33 mV (``strongarm_offset``, 10
samples).

Comparator leakage after the search
-----------------------------------

Each tail mirror leaks 0.18 uA at 125 C with its gate at 0, and the
comparator drew 0.72 uA at ff_hot_rhigh with its clock low. The PMOS loads
take their gates from sense_enb, so the supply path opens after the
search, and the clock-low current is 0.11 uA.

Comparator bench faults
-----------------------

Four faults of the first ``strongarm_offset`` were mended. The count of
output crossings, taken as a mean times a length, rounded to 0.99999 and
read as a missing edge, and is now compared with 0.5 and 1.5. The 10 uV
trials were placed from the difference of two integrated nodes, which
carried about 2 uV of error, so one landed on the wrong side; they are now
placed from the input register. Source edges of 0.1 ns stopped the run at
ff_cold_rhigh on a time step too small in sg13g2_buf_4, and are now 0.2 ns.
A 50 ns time step from the idle phase onto a clock edge resolved the latch
against 16 mV at its input (ff_cold_rhigh, sample 1), which was numerical
and went away with a 5 ns step, so the bench now sets breakpoints from 2 ns
before each rising edge.

Comparator stages floating after the search
-------------------------------------------

With the loads and tails of the new comparator off, its stage outputs had
no path to either supply. ``sparam`` at ss_cold_rlow trimmed to code 33,
but the operating point with the sensor off then failed in every method
ngspice has, since leakage at -40 C leaves such nodes all but floating.
Minimum NMOS devices on sense_enb now hold the six stage outputs at vss
after the search, and the same run gives 14.33 dB.

Static sweep slow at -40 C
--------------------------

The chopped static sweep first took 128 separate operating points, 110 s
at tt. A dc sweep of one code source, which starts each point from the
last, took 44 s at tt but 186 s at ss_cold_rlow, 107 s of it in the
solver's factorisation, because leakage at -40 C leaves nodes nearly
floating and the solver re-pivoted. KLU factored it in 2 s but reported a
singular matrix at several points, which the bench treats as a fault.
``.option rshunt=1e12`` in the sweep deck, 1 pA a volt from every node to
ground, brought the factorisation to 5 s and the sweep to 75 s, and moved
node A less node B by under 0.1 uV.

Power-up stopped at a clock edge
--------------------------------

With the power-up at trtol 7, two of fifty calibration runs (tt sample 6
and ss_hot_rlow sample 7) stopped on a time step too small at a rising
clock edge before the search, at 1.2 us and 5.0 us. The tt sample stopped
at the same edge at trtol 1 as well, and with ``rshunt``, but ran through
with a largest step of 2 ns in place of 5 ns. A run that stops is now made
again from the start at trtol 1 with a 2 ns step, and the bench accepts the
stop only where that repeat follows it.

Sensor power-down failing at -40 C
----------------------------------

In the sensed-gm record, ``sensor_transfer`` stopped in 22 of 30 samples
at ss_cold_rlow, and at the crossing ss_cold_rhigh_lv, because the
operating point of its power-down run (sensor off, trouble at node iref)
failed in every method ngspice has. With the sensor and the comparator off
at -40 C, leakage leaves some nodes all but floating. ``.option
rshunt=1e12`` in that deck gave them a solution, and the failed sample 1
then gave the same figures as the runs that had passed. The clean-clone CI
run of 00c0793 then stopped the same way in ``sparam_fixed`` at
ss_cold_rlow and in ``retrim`` at ss_hot_rlow, whose held code is measured
at -40 C, both with the sensor off. The option now stands in the
``[spice]`` options of ``signoff/narrowgm.toml`` for every bench, and the
two runs pass. It adds about 20 pA to the comparator's clock-low current at
ss_cold_rlow (0.000096 uA against 0.000073 uA) and moves no other figure
that a row reads.

Sensed-gm figures lost between analyses
---------------------------------------

The first chopped ``sensed_gm`` made its figures in milli-units after each
phase's operating points and printed them at the end, by which time later
analyses had hidden them, so every sample stopped on ``&trip_below_mv: no
such variable``. The figures are now made before the first analysis, in
the const plot, with the other vectors the bench keeps.

Power-up repeat inherited the controller's state
------------------------------------------------

The first repeat of a stopped power-up ran ``reset`` and a second ``tran``
in the same ngspice. In the clean-clone CI run of 00c0793, tt sample 6
stopped as expected, but its repeat found the first comparator firing at
code 0, because the controller's d_cosim state outlives an ngspice reset,
and the bench failed on the search's order. The repeat is now a second
deck in a fresh ngspice.

Sensor fault caught by no measured row
--------------------------------------

The planted fault that leaves the Icmp branch on node A with chop high was
first aimed at ``main_gain_typical``. Under it the second pass ends on code
0 and the calibration bench stops, since its chopped sweep finds no
crossing in that phase, and signoff counts a fault as caught only where a
row goes from a measured pass to a fail. ``sparam`` now reports the two
pass codes and leaves them to rows ``trim_pass_low`` and ``trim_pass_high``
(1 to 62 at every corner and sample), and the fault is aimed at the second.

Calibration run over its CPU budget
-----------------------------------

The calibration run's 240 s budget was missed before this revision (431 to
543 s in the CI run of 5492008). Attempts in this revision, each timed at
tt with ``signoff sim ... calibration``:

1. The chopped search of 61 cycles with the cut-back comparator, whose
   latch alone is clocked and only in the decision cycles, and a
   reference of 128 operating points: 345 s, 235 s of it in the power-up.
   The power-up's points now gather at the clock edges, about 110 a quiet
   cycle, because each edge switches the clock-gating cell.
2. The reference as two dc sweeps of one code source: 273 s. At -40 C the
   sweep needs far more iterations.
3. The power-up at trtol 7 up to the tone: 203 s.

In the clean-clone CI run of ad2db23 a run took 168 to 214 s at four
corners and nine samples, 289 s at ff_cold_rhigh, whose sweep took 109 s,
and 293 s for the sample that stops at trtol 7 and is made again. Those
two stand in ``signoff/pending``.

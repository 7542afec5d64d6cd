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

Design failures
===============

Each entry records a failure met while the design was built, its cause and
the fix that is in the design now.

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

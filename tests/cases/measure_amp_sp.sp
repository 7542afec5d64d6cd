unilateral amplifier, port 1 at its input
.include measure_twoports.lib
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
xamp in out vccs_amp
.sp dec 20 0.1e9 10e9
.end

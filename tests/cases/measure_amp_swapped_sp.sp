unilateral amplifier, port 1 at its output
.include measure_twoports.lib
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
xamp out in vccs_amp
.sp dec 20 0.1e9 10e9
.end

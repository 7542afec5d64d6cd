6 dB pad, S-parameters written as ascii
.include measure_twoports.lib
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
xpad in out pi_pad loss_db=6
.control
sp dec 20 0.1e9 10e9
set filetype=ascii
write pad6_sp.raw all
.endc
.end

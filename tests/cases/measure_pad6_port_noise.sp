6 dB pad driven by a port source, input noise at 290 K and 125 C
.include measure_twoports.lib
vs in 0 dc 0 ac 1 portnum 1 z0 50
xpad in out pi_pad loss_db=6
rload out 0 50 noisy=0
.control
option temp=16.85
noise v(out) vs lin 1 1.5e9 1.5e9
write pad6_port_noise_290k.raw
option temp=125
noise v(out) vs lin 1 1.5e9 1.5e9
write pad6_port_noise_398k.raw
.endc
.end

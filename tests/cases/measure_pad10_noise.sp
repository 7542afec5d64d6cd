10 dB pad, input noise at 290 K and 125 C
.include measure_twoports.lib
vs src 0 dc 0 ac 1
rs src in 50
xpad in out pi_pad loss_db=10
rload out 0 50 noisy=0
.control
option temp=16.85
noise v(out) vs lin 1 1.5e9 1.5e9
write pad10_noise_290k.raw
option temp=125
noise v(out) vs lin 1 1.5e9 1.5e9
write pad10_noise_398k.raw
.endc
.end

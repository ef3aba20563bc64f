* Known-answer case for nowla_meas.read_noise_nf (tests/test_meas_noise.py), at 85 C.
* Source Vs1 (EMF s1) behind Rs = 50 ohm into a 50 ohm shunt (a1): F = 1 + T/T0.
* Source Vs2 (EMF s2) behind Rs = 50 ohm into a 200 ohm shunt (a2): F = 1 + 0.25 T/T0.
* Run from this folder: ngspice -b meas_divider_noise.sp
* (writes meas_divider_noise1.txt, meas_divider_noise2.txt, meas_divider_ac.txt)
.temp 85
Vs1 s1 0 dc 0 ac 1
Rs1 s1 a1 50
R21 a1 0 50
Vs2 s2 0 dc 0 ac 1
Rs2 s2 a2 50
R22 a2 0 200
.control
set wr_vecnames
set wr_singlescale
noise v(a1) Vs1 dec 5 1e6 1e9
setplot noise1
wrdata meas_divider_noise1.txt onoise_spectrum
noise v(a2) Vs2 dec 5 1e6 1e9
setplot noise3
wrdata meas_divider_noise2.txt onoise_spectrum
ac dec 2 1e5 1e10
wrdata meas_divider_ac.txt v(a1) v(a2) v(s1)
.endc
.end

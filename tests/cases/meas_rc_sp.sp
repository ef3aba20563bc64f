* Known-answer case for nowla_meas.read_sparams (tests/test_meas_sparam.py).
* Series 50 ohm from port 1 to port 2, 1 pF from port 2 to ground, 50 ohm ports.
* Run from this folder: ngspice -b meas_rc_sp.sp  (writes meas_rc_sp.txt)
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50
C1 p2 0 1p
.control
sp lin 9 1e9 9e9
set wr_vecnames
set wr_singlescale
wrdata meas_rc_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

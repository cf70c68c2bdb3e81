* rc reference, a 10 ps rise and a 100 ps fall into 10 kOhm and 10 fF
*
* The ramp source stands in series with the 1.8 V supply, as a pull-up would, so
* the supply furnishes every coulomb that reaches the capacitor.  With tau = RC =
* 100 ps and a 0 to 100% ramp of length T, with t from the start of the ramp, the
* output is
*   t < T:  v(t) = V [t/T - (tau/T)(1 - e^{-t/tau})]
*   t > T:  v(t) = V [1 - K e^{-t/tau}],  K = (tau/T)(e^{T/tau} - 1)
* so a level f*V is passed at t_f = tau ln(K / (1 - f)) once past the ramp.  The
* rise starts at 100 ps and the fall 15 tau later at 1.6 ns, so each edge starts settled.
*
* RISE, T = 10 ps (short against tau)
*   K = 10 (e^0.1 - 1) = 1.051709, v(T)/V = 0.048, so every level lies past the ramp
*   t50 = 100 ps ln(2.103418) = 74.356 ps; the input is at 50% at 5 ps
*   delay = 74.356 - 5 = 69.356 ps
*   slew = t80 - t20 = tau ln(0.8 / 0.2) = 138.629 ps
*
* FALL, T = 100 ps (equal to tau)
*   K = e - 1 = 1.718282, v(T)/V = 0.368, so 50% and 80% lie past the ramp
*   t50 = 100 ps ln(3.436564) = 123.447 ps, delay = 123.447 - 50 = 73.447 ps
*   t80 = 100 ps ln(8.591409) = 215.076 ps
*   t20 lies on the ramp: x - 1 + e^-x = 0.2 with x = t/tau; Newton from 0.7 gives
*   x = 0.706761, t20 = 70.676 ps
*   slew = 215.076 - 70.676 = 144.400 ps
* The fall is the mirror of a rise, so these hold for the falling output.
*
* CHARGE
*   the supply sends C V = 10 fF x 1.8 V = 18 fC into the capacitor on the rise,
*   so V times that charge is C V^2 = 32.4 fJ and charge / V is C = 10 fF
vsupply vdd 0 1.8
vramp in vdd pwl(0 -1.8 100p -1.8 110p 0 1.6n 0 1.7n -1.8)
r1 in out 10k
c1 out 0 10f
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5p 3.2n 0 0.5p
wrdata rc.txt v(in) v(out) i(vsupply)
quit
.endc
.end

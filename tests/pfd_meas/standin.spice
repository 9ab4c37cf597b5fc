* ideal pump stand-in for the pfd bench's measurement test: iup while up is high, idn while dn is high
* The currents switch over about 0.5 V of the gate swing. A step-like edge left up to 0.17 fC of noise
* a comparison at the bench's 10 ps step cap, enough to break the monotonic check.
.subckt chargepump up upb dn dnb out ibias c2 c1 c0 vdd vss
Bup vdd out I = {iup}*0.5*(1 + tanh(6*(v(up) - 0.5*v(vdd))))
Bdn out vss I = {idn}*0.5*(1 + tanh(6*(v(dn) - 0.5*v(vdd))))
.ends chargepump

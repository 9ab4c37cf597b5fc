* ideal pump stand-in for the pfd bench's measurement test: iup while up is high, idn while dn is high
.subckt chargepump up upb dn dnb out ibias c2 c1 c0 vdd vss
Bup vdd out I = {iup}*0.5*(1 + tanh(40*(v(up) - 0.5*v(vdd))))
Bdn out vss I = {idn}*0.5*(1 + tanh(40*(v(dn) - 0.5*v(vdd))))
.ends chargepump

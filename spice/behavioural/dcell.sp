* ---------------------------------------------------------------------------
* dcell.sp : behavioural delay cell, complex-pole sections
* ---------------------------------------------------------------------------
* Phase delay at 4 GHz runs from tmin to tmax over the 6-bit code. Each section is
* 1 / (1 + s/(q w0) + s^2/w0^2) with w0 = wfix / tau(code); wfix holds the 4 GHz delay on
* its line for the chosen section count and q. With sections=2 the third section is bypassed.
.subckt dcell inp inn outp outn k0 k1 k2 k3 k4 k5 ibias vdd vss
+ params: sections=3 q=0.7 wfix=4.442 tmin=48p tmax=78p vcm=0.35 power=1.2m

* code and natural frequency
Bcode code vss V = (v(k0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(k1,vss) > v(vdd,vss)/2 ? 2 : 0)
+                + (v(k2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(k3,vss) > v(vdd,vss)/2 ? 8 : 0)
+                + (v(k4,vss) > v(vdd,vss)/2 ? 16 : 0) + (v(k5,vss) > v(vdd,vss)/2 ? 32 : 0)
Rcode code vss 1meg
Bw0   w0   vss V = wfix / (tmin + (tmax - tmin)*v(code,vss)/63) * 1e-12
Rw0   w0   vss 1meg

* second-order sections, w0 in rad/ps
Bu    u    vss V = v(inp,inn)

By1   vss y1 I = 1p*1e12*v(w0,vss) * v(z1,vss)
Cy1   y1  vss 1p
Ry1   y1  vss 1g
Bz1   vss z1 I = 1p*1e12*v(w0,vss) * (v(u,vss) - v(y1,vss) - v(z1,vss)/q)
Cz1   z1  vss 1p
Rz1   z1  vss 1g

By2   vss y2 I = 1p*1e12*v(w0,vss) * v(z2,vss)
Cy2   y2  vss 1p
Ry2   y2  vss 1g
Bz2   vss z2 I = 1p*1e12*v(w0,vss) * (v(y1,vss) - v(y2,vss) - v(z2,vss)/q)
Cz2   z2  vss 1p
Rz2   z2  vss 1g

By3   vss y3 I = 1p*1e12*v(w0,vss) * v(z3,vss)
Cy3   y3  vss 1p
Ry3   y3  vss 1g
Bz3   vss z3 I = 1p*1e12*v(w0,vss) * (v(y2,vss) - v(y3,vss) - v(z3,vss)/q)
Cz3   z3  vss 1p
Rz3   z3  vss 1g
Bsel  y    vss V = sections > 2.5 ? v(y3,vss) : v(y2,vss)

* output
Bop   outp vss V = vcm + v(y,vss)/2
Bon   outn vss V = vcm - v(y,vss)/2

* loads and supply
Cip   inp   vss  {2f*cscale}
Cin   inn   vss  {2f*cscale}
Vib   ibias vss  0.3
Bsup  vdd   vss  I = power/0.7
.ends dcell


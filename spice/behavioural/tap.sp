* ---------------------------------------------------------------------------
* tap.sp : behavioural FFE tap, signed 4-bit transconductance
* ---------------------------------------------------------------------------
* s low is a positive weight: current is drawn from outp and pushed into outn, which the
* inverting TIA turns into a positive output.
.subckt tap inp inn outp outn s m0 m1 m2 m3 ibias vdd vss
+ params: gm_unit=50u power=0.6m

Bw    w    vss V = (v(s,vss) > v(vdd,vss)/2 ? -1 : 1) * ((v(m0,vss) > v(vdd,vss)/2 ? 1 : 0)
+                + (v(m1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(m2,vss) > v(vdd,vss)/2 ? 4 : 0)
+                + (v(m3,vss) > v(vdd,vss)/2 ? 8 : 0))
Rw    w    vss 1meg
Bout  outp outn I = gm_unit * v(w,vss) * v(inp,inn)

* loads and supply
Cip   inp   vss  {2f*cscale}
Cin   inn   vss  {2f*cscale}
Cop   outp  vss  {3f*cscale}
Con   outn  vss  {3f*cscale}
Vib   ibias vss  0.3
Bsup  vdd   vss  I = power/0.7
.ends tap

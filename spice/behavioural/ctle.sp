* ---------------------------------------------------------------------------
* ctle.sp : behavioural CTLE, one zero and two poles
* ---------------------------------------------------------------------------
.subckt ctle inp inn outp outn c0 c1 c2 ibias vdd vss
+ params: gain_db=-7 boost=4 fz7=1e9 fp2=14e9 vlim=0.5 vcm=0.45 power=3.0m

* code and zero
Bcode code vss V = (v(c0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(c1,vss) > v(vdd,vss)/2 ? 2 : 0)
+                + (v(c2,vss) > v(vdd,vss)/2 ? 4 : 0)
Rcode code vss 1meg

* shelf: (1 + s/wz) / (1 + s/(boost wz)), wz = 2 pi fz7 8 / (code + 1)
Blp1  vss lp1 I = 1p*2*pi*boost*fz7*8/(v(code,vss)+1) * (v(inp,inn) - v(lp1,vss))
Clp1  lp1 vss 1p
Rlp1  lp1 vss 1g
Bsh   sh  vss V = boost*v(inp,inn) - (boost-1)*v(lp1,vss)

* output pole and limiter
Blp2  vss lp2 I = 1p*2*pi*fp2 * (v(sh,vss) - v(lp2,vss))
Clp2  lp2 vss 1p
Rlp2  lp2 vss 1g
Bop   outp vss V = vcm + vlim/2*tanh(pow(10, gain_db/20)*v(lp2,vss)/vlim)
Bon   outn vss V = vcm - vlim/2*tanh(pow(10, gain_db/20)*v(lp2,vss)/vlim)

* loads and supply
Cip   inp   vss  {5f*cscale}
Cin   inn   vss  {5f*cscale}
Vib   ibias vss  0.3
Bsup  vdd   vss  I = power/0.7
.ends ctle

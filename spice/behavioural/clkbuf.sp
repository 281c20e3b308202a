* ---------------------------------------------------------------------------
* clkbuf.sp : behavioural clock buffer, two CMOS phases
* ---------------------------------------------------------------------------
.subckt clkbuf ckp ckn ck0 ck180 vdd vss
+ params: power=1.5m

Bsq   sq   vss  V = 0.5 + 0.5*tanh(v(ckp,ckn) / 20m)
Rsq   sq   sf   1k
Csq   sf   vss  5f
Bck0  ck0   vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(sf,vss) - 0.5) / 0.1))
Bck1  ck180 vss V = v(vdd,vss) * (0.5 - 0.5*tanh((v(sf,vss) - 0.5) / 0.1))

Cip   ckp  vss  {3f*cscale}
Cin   ckn  vss  {3f*cscale}
Bsup  vdd  vss  I = power/0.7
.ends clkbuf

* ---------------------------------------------------------------------------
* rep_in.sp : behavioural replica stimulus, clock to data levels
* ---------------------------------------------------------------------------
.subckt rep_in ckp ckn outp outn ibias vdd vss
+ params: swing=0.3 vcm=0.35 power=0.6m

Bsq   sq   vss  V = swing/2 * tanh(v(ckp,ckn) / 50m)
Rsq   sq   sf   1k
Csq   sf   vss  15f
Bop   outp vss  V = vcm + v(sf,vss)/2
Bon   outn vss  V = vcm - v(sf,vss)/2

Cip   ckp   vss {2f*cscale}
Cin   ckn   vss {2f*cscale}
Vib   ibias vss 0.3
Bsup  vdd   vss I = power/0.7
.ends rep_in

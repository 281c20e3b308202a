* ---------------------------------------------------------------------------
* tia.sp : behavioural transimpedance summer
* ---------------------------------------------------------------------------
* Each input sits on rin to the 0.35 V virtual ground, so v(outp,outn) = rt * I for a current
* I drawn from inp and pushed into inn.
.subckt tia inp inn outp outn vdd vss
+ params: rt=2.5k rin=200 fp=15e9 vcm=0.35 power=2.0m

* inputs
Vvg   vg   vss   0.35
Rip   inp  vg    {rin}
Rin   inn  vg    {rin}
Cip   inp  vss   {20f*cscale}
Cin   inn  vss   {20f*cscale}

* output pole
Blp   vss  lp  I = 1p*2*pi*fp * (-rt/(2*rin)*v(inp,inn) - v(lp,vss))
Clp   lp   vss 1p
Rlp   lp   vss 1g
Bop   outp vss V = vcm + v(lp,vss)/2
Bon   outn vss V = vcm - v(lp,vss)/2

Bsup  vdd  vss  I = power/0.7
.ends tia

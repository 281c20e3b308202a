* ---------------------------------------------------------------------------
* edac.sp : behavioural 5-bit threshold current DAC
* ---------------------------------------------------------------------------
* One LSB is 0.65 of the reference current, 13 uA at 20 uA, drawn out of thp. Into the
* slicer's 1 kohm that is 13 mV a step and 403 mV at code 31.
.subckt edac b0 b1 b2 b3 b4 iref thp thn vdd vss
+ params: ratio=0.65 power=0.3m

Vir   iref vss  0.3
Bcode code vss  V = (v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vdd,vss)/2 ? 2 : 0)
+                 + (v(b2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(b3,vss) > v(vdd,vss)/2 ? 8 : 0)
+                 + (v(b4,vss) > v(vdd,vss)/2 ? 16 : 0)
Rcode code vss  1meg
Bthp  thp  vss  I = ratio * i(Vir) * v(code,vss)
Bthn  thn  vss  I = 0
Bsup  vdd  vss  I = power/0.7
.ends edac

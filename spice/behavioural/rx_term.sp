* ---------------------------------------------------------------------------
* rx_term.sp : behavioural termination and AC coupling
* ---------------------------------------------------------------------------
.subckt rx_term padp padn inp inn vdd vss

* termination
Rtp   padp  ctap  {50*rscale}
Rtn   padn  ctap  {50*rscale}
Cct   ctap  vss   {1p*cscale}

* coupling and bias
Ccp   padp  inp   {2p*cscale}
Ccn   padn  inn   {2p*cscale}
Rbp   inp   vcm   {500k*rscale}
Rbn   inn   vcm   {500k*rscale}
Rdt   vdd   vcm   {250k*rscale}
Rdb   vcm   vss   {450k*rscale}
Cdv   vcm   vss   {10p*cscale}
.ends rx_term

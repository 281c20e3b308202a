* ---------------------------------------------------------------------------
* bias.sp : behavioural bias mirrors
* ---------------------------------------------------------------------------
* Every output sources the reference current into its block's ibias pin.
.subckt bias iref clk i_ctle i_dl i_rep i_tap i_tia i_slc i_edac i_rep_in vdd vss
+ params: power=1.0m

Vir   iref vss  0.3
Bctle vdd i_ctle   I = i(Vir)
Bdl   vdd i_dl     I = i(Vir)
Brep  vdd i_rep    I = i(Vir)
Btap  vdd i_tap    I = i(Vir)
Btia  vdd i_tia    I = i(Vir)
Bslc  vdd i_slc    I = i(Vir)
Bedac vdd i_edac   I = i(Vir)
Brin  vdd i_rep_in I = i(Vir)

Cclk  clk  vss  {2f*cscale}
Bsup  vdd  vss  I = power/0.7
.ends bias

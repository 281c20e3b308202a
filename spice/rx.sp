* ---------------------------------------------------------------------------
* rx.sp : FREDA receive slice, pads to 2 GHz words
* ---------------------------------------------------------------------------
* Each block group has its own supply pin, so a bench can read every block's
* current through its own ammeter. Every net between blocks carries 1 fF of
* wire here, except those that ffe.sp and replica.sp load themselves.

* ---- data path to the slicers, with clock buffer, divider and bias ------------
.subckt rx_front padp padn ckp ckn iref rstb c0 c1 c2 k0 k1 k2 k3 k4 k5
+ t0s t0m0 t0m1 t0m2 t0m3 t2s t2m0 t2m1 t2m2 t2m3 t3s t3m0 t3m1 t3m2 t3m3 t4s t4m0 t4m1 t4m2 t4m3
+ b0 b1 b2 b3 b4 yp yn deven eeven dodd eodd ck0 ck180 ck2g
+ vdd_ctle vdd_ffe vdd_slicers vdd_clkbuf vdd_div vdd_bias vss
+ ck4 ck4b i_rep_in vfoot

* input and CTLE
Xterm    padp padn inp inn vdd_ctle vss rx_term
Xctle    inp inn ctlep ctlen c0 c1 c2 i_ctle vdd_ctle vss ctle

* FFE and TIA
Xffe     ctlep ctlen yp yn k0 k1 k2 k3 k4 k5
+ t0s t0m0 t0m1 t0m2 t0m3 t2s t2m0 t2m1 t2m2 t2m3 t3s t3m0 t3m1 t3m2 t3m3 t4s t4m0 t4m1 t4m2 t4m3
+ vfoot i_tap0 i_tap1 i_tap2 i_tap3 i_tap4 vdd_ffe vss ffe

* slicers
* Data slicers keep their threshold pair off. The edac drives the threshold
* pair's gates of both error slicers, which draw no DC current.
Xdeven   yp yn ck0   deven devenb vss vss vdd_slicers vss slicer
Xdodd    yp yn ck180 dodd  doddb  vss vss vdd_slicers vss slicer
Xeeven   yp yn ck0   eeven eevenb thp thn vdd_slicers vss slicer
Xeodd    yp yn ck180 eodd  eoddb  thp thn vdd_slicers vss slicer
Xedac    b0 b1 b2 b3 b4 i_edac thp thn vdd_slicers vss edac

* clocks
Xclkbuf  ckp ckn ck0 ck180 vdd_clkbuf vss clkbuf
Xdiv     ck0 rstb ck4 ck2g vdd_div vss ck4b ck2gb div

* bias
Xbias    iref ck2g i_ctle i_tap0 i_tap1 i_tap2 i_tap3 i_tap4 i_edac i_rep_in vfoot
+ vdd_bias vss bias

* wire between blocks
Cw_inp    inp    vss {1f*cscale}
Cw_inn    inn    vss {1f*cscale}
Cw_ctlep  ctlep  vss {1f*cscale}
Cw_ctlen  ctlen  vss {1f*cscale}
Cw_yp     yp     vss {1f*cscale}
Cw_yn     yn     vss {1f*cscale}
Cw_thp    thp    vss {1f*cscale}
Cw_thn    thn    vss {1f*cscale}
Cw_deven  deven  vss {1f*cscale}
Cw_eeven  eeven  vss {1f*cscale}
Cw_dodd   dodd   vss {1f*cscale}
Cw_eodd   eodd   vss {1f*cscale}
Cw_ckp    ckp    vss {1f*cscale}
Cw_ckn    ckn    vss {1f*cscale}
Cw_ck0    ck0    vss {1f*cscale}
Cw_ck180  ck180  vss {1f*cscale}
Cw_ck4    ck4    vss {1f*cscale}
Cw_ck4b   ck4b   vss {1f*cscale}
Cw_ck2g   ck2g   vss {1f*cscale}
Cw_ck2gb  ck2gb  vss {1f*cscale}
Cw_rstb   rstb   vss {1f*cscale}
Cw_i_ctle i_ctle vss {1f*cscale}
Cw_i_tap0 i_tap0 vss {1f*cscale}
Cw_i_tap1 i_tap1 vss {1f*cscale}
Cw_i_tap2 i_tap2 vss {1f*cscale}
Cw_i_tap3 i_tap3 vss {1f*cscale}
Cw_i_tap4 i_tap4 vss {1f*cscale}
Cw_i_edac i_edac vss {1f*cscale}
Cw_i_rep_in i_rep_in vss {1f*cscale}
Cw_vfoot  vfoot  vss {1f*cscale}
.ends rx_front

* ---- whole slice ----------------------------------------------------------------
.subckt rx padp padn ckp ckn iref rstb c0 c1 c2 k0 k1 k2 k3 k4 k5
+ t0s t0m0 t0m1 t0m2 t0m3 t2s t2m0 t2m1 t2m2 t2m3 t3s t3m0 t3m1 t3m2 t3m3 t4s t4m0 t4m1 t4m2 t4m3
+ b0 b1 b2 b3 b4 yp yn din0 din1 din2 din3 din4 din5 din6 din7
+ err0 err1 err2 err3 err4 err5 err6 err7 ck0 ck180 ck2g vote
+ vdd_ctle vdd_ffe vdd_slicers vdd_clkbuf vdd_div vdd_demux vdd_replica vdd_bias vss

Xfront   padp padn ckp ckn iref rstb c0 c1 c2 k0 k1 k2 k3 k4 k5
+ t0s t0m0 t0m1 t0m2 t0m3 t2s t2m0 t2m1 t2m2 t2m3 t3s t3m0 t3m1 t3m2 t3m3 t4s t4m0 t4m1 t4m2 t4m3
+ b0 b1 b2 b3 b4 yp yn deven eeven dodd eodd ck0 ck180 ck2g
+ vdd_ctle vdd_ffe vdd_slicers vdd_clkbuf vdd_div vdd_bias vss
+ ck4 ck4b i_rep_in vfoot rx_front

* demultiplexers, each capturing on its own phase
Xeven    deven eeven ck0   ck4 ck2g din0 din2 din4 din6 err0 err2 err4 err6 vdd_demux vss demux4
Xodd     dodd  eodd  ck180 ck4 ck2g din1 din3 din5 din7 err1 err3 err5 err7 vdd_demux vss demux4

* replica
Xreplica ck4 ck4b k0 k1 k2 k3 k4 k5 i_rep_in vfoot vote voteb vdd_replica vss replica

* wire between blocks
Cw_din0 din0 vss {1f*cscale}
Cw_din1 din1 vss {1f*cscale}
Cw_din2 din2 vss {1f*cscale}
Cw_din3 din3 vss {1f*cscale}
Cw_din4 din4 vss {1f*cscale}
Cw_din5 din5 vss {1f*cscale}
Cw_din6 din6 vss {1f*cscale}
Cw_din7 din7 vss {1f*cscale}
Cw_err0 err0 vss {1f*cscale}
Cw_err1 err1 vss {1f*cscale}
Cw_err2 err2 vss {1f*cscale}
Cw_err3 err3 vss {1f*cscale}
Cw_err4 err4 vss {1f*cscale}
Cw_err5 err5 vss {1f*cscale}
Cw_err6 err6 vss {1f*cscale}
Cw_err7 err7 vss {1f*cscale}
Cw_vote vote vss {1f*cscale}
.ends rx

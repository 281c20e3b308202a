* ---------------------------------------------------------------------------
* clocks.sp : clock buffers, divider and both 1:4 demultiplexers
* ---------------------------------------------------------------------------
* Ports
*   ckp ckn                 8 GHz differential clock in
*   rstb                    divider reset, low holds it, released on ck0
*   deven eeven             data and error bits of the ck0 slicers
*   dodd eodd               data and error bits of the ck180 slicers
*   din0 .. din7            data word at 2 GHz, din0 earliest
*   err0 .. err7            error word, same order
*   ck0 ck180               slicer clocks
*   ck4 ck4b ck2g ck2gb     divider outputs for the replica and the logic
*   vddck vdddiv            supplies of clkbuf and div
*   vddeven vddodd          supplies of the two demultiplexers
*   vss
* Every net listed here carries its 1 fF of wire, so the level above adds none.
* The words change after the falling edge of ck2g and are captured on its rising edge.

.subckt clocks ckp ckn rstb deven eeven dodd eodd
+ din0 din1 din2 din3 din4 din5 din6 din7
+ err0 err1 err2 err3 err4 err5 err6 err7
+ ck0 ck180 ck4 ck4b ck2g ck2gb vddck vdddiv vddeven vddodd vss

xclkbuf ckp ckn ck0 ck180 vddck vss clkbuf
xdiv ck0 rstb ck4 ck2g vdddiv vss ck4b ck2gb div
xeven deven eeven ck0 ck4 ck2g din0 din2 din4 din6 err0 err2 err4 err6 vddeven vss demux4
xodd dodd eodd ck180 ck4 ck2g din1 din3 din5 din7 err1 err3 err5 err7 vddodd vss demux4

* wire between blocks
cw_ckp   ckp   vss {1f*cscale}
cw_ckn   ckn   vss {1f*cscale}
cw_rstb  rstb  vss {1f*cscale}
cw_ck0   ck0   vss {1f*cscale}
cw_ck180 ck180 vss {1f*cscale}
cw_ck4   ck4   vss {1f*cscale}
cw_ck4b  ck4b  vss {1f*cscale}
cw_ck2g  ck2g  vss {1f*cscale}
cw_ck2gb ck2gb vss {1f*cscale}
cw_deven deven vss {1f*cscale}
cw_eeven eeven vss {1f*cscale}
cw_dodd  dodd  vss {1f*cscale}
cw_eodd  eodd  vss {1f*cscale}
cw_din0  din0  vss {1f*cscale}
cw_din1  din1  vss {1f*cscale}
cw_din2  din2  vss {1f*cscale}
cw_din3  din3  vss {1f*cscale}
cw_din4  din4  vss {1f*cscale}
cw_din5  din5  vss {1f*cscale}
cw_din6  din6  vss {1f*cscale}
cw_din7  din7  vss {1f*cscale}
cw_err0  err0  vss {1f*cscale}
cw_err1  err1  vss {1f*cscale}
cw_err2  err2  vss {1f*cscale}
cw_err3  err3  vss {1f*cscale}
cw_err4  err4  vss {1f*cscale}
cw_err5  err5  vss {1f*cscale}
cw_err6  err6  vss {1f*cscale}
cw_err7  err7  vss {1f*cscale}
.ends clocks

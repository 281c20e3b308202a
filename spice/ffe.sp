* ---------------------------------------------------------------------------
* ffe.sp : five-tap FFE on a four-cell delay line
* ---------------------------------------------------------------------------

.subckt ffe inp inn outp outn k0 k1 k2 k3 k4 k5
+ t0s t0m0 t0m1 t0m2 t0m3 t2s t2m0 t2m1 t2m2 t2m3
+ t3s t3m0 t3m1 t3m2 t3m3 t4s t4m0 t4m1 t4m2 t4m3
+ vfoot
+ ibias_tap0 ibias_tap1 ibias_tap2 ibias_tap3 ibias_tap4 vdd vss

* ---- line input coupling --------------------------------------------------
* The line input takes its bias from the output common mode of cell 1, which
* sits at the line's own trip point. The 1 us coupling keeps the loop far below
* the data band.
Ccouplep  inp    line0p  {2p*cscale}
Ccouplen  inn    line0n  {2p*cscale}
Rbiasp    line0p linebias {500k*rscale}
Rbiasn    line0n linebias {500k*rscale}
Rsensep   line1p linebias {2meg*rscale}
Rsensen   line1n linebias {2meg*rscale}
Cbias     linebias vss   {0.15f*cscale}

* ---- delay line ------------------------------------------------------------
* Every footer hangs on the bias cell's one gate line vfoot, with the two
* replica cells, so only the footers' own mismatch separates the cells.
* One decoder serves the four cells, which share the code.
Xcode  k3 k4 k5 t1 t2 t3 t4 t5 t6 t7 vdd vss dcode
Xcell1 line0p line0n line1p line1n k0 k1 k2 t1 t2 t3 t4 t5 t6 t7 vfoot vdd vss dcell
Xcell2 line1p line1n line2p line2n k0 k1 k2 t1 t2 t3 t4 t5 t6 t7 vfoot vdd vss dcell
Xcell3 line2p line2n line3p line3n k0 k1 k2 t1 t2 t3 t4 t5 t6 t7 vfoot vdd vss dcell
Xcell4 line3p line3n line4p line4n k0 k1 k2 t1 t2 t3 t4 t5 t6 t7 vfoot vdd vss dcell

* ---- taps ------------------------------------------------------------------
* the main tap is fixed at +15
Xtap0 line0p line0n sump sumn t0s t0m0 t0m1 t0m2 t0m3 ibias_tap0 vdd vss tap
Xtap1 line1p line1n sump sumn vss vdd  vdd  vdd  vdd  ibias_tap1 vdd vss tap
Xtap2 line2p line2n sump sumn t2s t2m0 t2m1 t2m2 t2m3 ibias_tap2 vdd vss tap
Xtap3 line3p line3n sump sumn t3s t3m0 t3m1 t3m2 t3m3 ibias_tap3 vdd vss tap
Xtap4 line4p line4n sump sumn t4s t4m0 t4m1 t4m2 t4m3 ibias_tap4 vdd vss tap

* ---- summing amplifier -----------------------------------------------------
Xtia sump sumn outp outn vdd vss tia

* ---- wire loads ------------------------------------------------------------
Cline0p  line0p vss {1f*cscale*dlwire}
Cline0n  line0n vss {1f*cscale*dlwire}
Cline1p  line1p vss {1f*cscale*dlwire}
Cline1n  line1n vss {1f*cscale*dlwire}
Cline2p  line2p vss {1f*cscale*dlwire}
Cline2n  line2n vss {1f*cscale*dlwire}
Cline3p  line3p vss {1f*cscale*dlwire}
Cline3n  line3n vss {1f*cscale*dlwire}
Cline4p  line4p vss {1f*cscale*dlwire}
Cline4n  line4n vss {1f*cscale*dlwire}
* one branch of the gate line per cell
Cfoot    vfoot  vss {4f*cscale*dlwire}
* thermometer lines along the four cells
Ct1      t1     vss {1f*cscale*dlwire}
Ct2      t2     vss {1f*cscale*dlwire}
Ct3      t3     vss {1f*cscale*dlwire}
Ct4      t4     vss {1f*cscale*dlwire}
Ct5      t5     vss {1f*cscale*dlwire}
Ct6      t6     vss {1f*cscale*dlwire}
Ct7      t7     vss {1f*cscale*dlwire}
* one branch of the summing bus per tap
Csum0p   sump   vss {1f*cscale}
Csum1p   sump   vss {1f*cscale}
Csum2p   sump   vss {1f*cscale}
Csum3p   sump   vss {1f*cscale}
Csum4p   sump   vss {1f*cscale}
Csum0n   sumn   vss {1f*cscale}
Csum1n   sumn   vss {1f*cscale}
Csum2n   sumn   vss {1f*cscale}
Csum3n   sumn   vss {1f*cscale}
Csum4n   sumn   vss {1f*cscale}
.ends ffe

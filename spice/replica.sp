* ---------------------------------------------------------------------------
* replica.sp : delay-line replica with stimulus and phase detector
* ---------------------------------------------------------------------------
* The stimulus reaches cell 1 through the same coupling and self-bias as the
* main line input, so both lines see one common mode and one swing. The dummy
* taps are tap_load, the tap at code 0 without its code logic, so every line
* node carries the input load of a real tap.

.subckt replica ck4 ck4b k0 k1 k2 k3 k4 k5 i_rep_in vfoot vote voteb vdd vss

* ---- stimulus ---------------------------------------------------------------
Xstim     ck4 ck4b stimp stimn i_rep_in vdd vss rep_in

* ---- line input coupling, as in the main line --------------------------------
Ccouplep  stimp  line0p   {2p*cscale}
Ccouplen  stimn  line0n   {2p*cscale}
Rbiasp    line0p linebias {500k*rscale}
Rbiasn    line0n linebias {500k*rscale}
Rsensep   line1p linebias {2meg*rscale}
Rsensen   line1n linebias {2meg*rscale}
Cbias     linebias vss    {0.15f*cscale*dlwire}
Xtap0     line0p line0n vdd vss tap_load

* ---- two cells --------------------------------------------------------------
Xcode     k3 k4 k5 t1 t2 t3 t4 t5 t6 t7 vdd vss dcode
Xcell1    line0p line0n line1p line1n k0 k1 k2 t1 t2 t3 t4 t5 t6 t7 vfoot vdd vss dcell
Xtap1     line1p line1n vdd vss tap_load
Xcell2    line1p line1n line2p line2n k0 k1 k2 t1 t2 t3 t4 t5 t6 t7 vfoot vdd vss dcell
Xtap2     line2p line2n vdd vss tap_load

* ---- phase detector on ck4 rising edges -------------------------------------
Xpd       ck4 ck4b line2p line2n vote voteb vdd vss pd

* ---- wire loads -------------------------------------------------------------
Cwstimp   stimp  vss {1f*cscale*dlwire}
Cwstimn   stimn  vss {1f*cscale*dlwire}
Cwline0p  line0p vss {1f*cscale*dlwire}
Cwline0n  line0n vss {1f*cscale*dlwire}
Cwline1p  line1p vss {1f*cscale*dlwire}
Cwline1n  line1n vss {1f*cscale*dlwire}
Cwline2p  line2p vss {1f*cscale*dlwire}
Cwline2n  line2n vss {1f*cscale*dlwire}
Cwfoot    vfoot  vss {2f*cscale*dlwire}
Cwt1      t1     vss {1f*cscale*dlwire}
Cwt2      t2     vss {1f*cscale*dlwire}
Cwt3      t3     vss {1f*cscale*dlwire}
Cwt4      t4     vss {1f*cscale*dlwire}
Cwt5      t5     vss {1f*cscale*dlwire}
Cwt6      t6     vss {1f*cscale*dlwire}
Cwt7      t7     vss {1f*cscale*dlwire}

.ends replica

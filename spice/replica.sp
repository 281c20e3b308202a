* ---------------------------------------------------------------------------
* replica.sp : delay-line replica with stimulus and phase detector
* ---------------------------------------------------------------------------
* The stimulus reaches cell 1 through the same coupling and self-bias as the
* main line input, so both lines see one common mode and one swing. Dummy taps
* carry no bias and no code, which keeps their input capacitance.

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
Xtap0     line0p line0n vss vss vss vss vss vss vss vss vdd vss tap

* ---- two cells --------------------------------------------------------------
Xcell1    line0p line0n line1p line1n k0 k1 k2 k3 k4 k5 vfoot vdd vss dcell
Xtap1     line1p line1n vss vss vss vss vss vss vss vss vdd vss tap
Xcell2    line1p line1n line2p line2n k0 k1 k2 k3 k4 k5 vfoot vdd vss dcell
Xtap2     line2p line2n vss vss vss vss vss vss vss vss vdd vss tap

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

.ends replica

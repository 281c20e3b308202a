* ---------------------------------------------------------------------------
* demux4.sp : behavioural 1:4 demultiplexer of data and error
* ---------------------------------------------------------------------------
* d and e shift in on the falling edge of ck, half a period after the slicer decided, and are
* loaded in parallel on the rising ck2g edge, q0 holding the earliest bit. With ck2g rising just
* after a rising ck0 edge, the odd word then holds the four decisions that follow the even ones.
* ck4 is only a load here.
.subckt demux4 d e ck ck4 ck2g q0 q1 q2 q3 eq0 eq1 eq2 eq3 vdd vss
+ params: tcq=15p power=0.8m

Bclk  clk  vss  V = 0.5 - 0.5*tanh((v(ck,vss) - v(vdd,vss)/2) / 10m)
Bwrd  wrd  vss  V = 0.5 + 0.5*tanh((v(ck2g,vss) - v(vdd,vss)/2) / 10m)
Bd    dn   vss  V = 0.5 + 0.5*tanh((v(d,vss) - v(vdd,vss)/2) / 10m)
Be    en   vss  V = 0.5 + 0.5*tanh((v(e,vss) - v(vdd,vss)/2) / 10m)
Abr   [clk wrd dn en] [dclk dwrd dd de] demux_adc

* shift registers
As0   dd  dclk NULL NULL s0 NULL demux_ff
As1   s0  dclk NULL NULL s1 NULL demux_ff
As2   s1  dclk NULL NULL s2 NULL demux_ff
As3   s2  dclk NULL NULL s3 NULL demux_ff
At0   de  dclk NULL NULL t0 NULL demux_ff
At1   t0  dclk NULL NULL t1 NULL demux_ff
At2   t1  dclk NULL NULL t2 NULL demux_ff
At3   t2  dclk NULL NULL t3 NULL demux_ff

* word load
Aq0   s3  dwrd NULL NULL w0 NULL demux_ff
Aq1   s2  dwrd NULL NULL w1 NULL demux_ff
Aq2   s1  dwrd NULL NULL w2 NULL demux_ff
Aq3   s0  dwrd NULL NULL w3 NULL demux_ff
Ae0   t3  dwrd NULL NULL x0 NULL demux_ff
Ae1   t2  dwrd NULL NULL x1 NULL demux_ff
Ae2   t1  dwrd NULL NULL x2 NULL demux_ff
Ae3   t0  dwrd NULL NULL x3 NULL demux_ff
Aout  [w0 w1 w2 w3 x0 x1 x2 x3] [a0 a1 a2 a3 b0 b1 b2 b3] demux_dac
Bq0   q0   vss  V = v(vdd,vss) * v(a0,vss)
Bq1   q1   vss  V = v(vdd,vss) * v(a1,vss)
Bq2   q2   vss  V = v(vdd,vss) * v(a2,vss)
Bq3   q3   vss  V = v(vdd,vss) * v(a3,vss)
Beq0  eq0  vss  V = v(vdd,vss) * v(b0,vss)
Beq1  eq1  vss  V = v(vdd,vss) * v(b1,vss)
Beq2  eq2  vss  V = v(vdd,vss) * v(b2,vss)
Beq3  eq3  vss  V = v(vdd,vss) * v(b3,vss)

Cck   ck   vss  {2f*cscale}
Cc4   ck4  vss  {2f*cscale}
Cc2   ck2g vss  {2f*cscale}
Bsup  vdd  vss  I = power/0.7

.model demux_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
.model demux_ff  d_dff (clk_delay={tcq} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model demux_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends demux4

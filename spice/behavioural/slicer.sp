* ---------------------------------------------------------------------------
* slicer.sp : behavioural clocked comparator with SR output
* ---------------------------------------------------------------------------
* The decision is taken on the rising edge of ck and held until the next one. The threshold
* is rth times the current drawn out of thp less that drawn out of thn.
.subckt slicer inp inn ck q qb thp thn vdd vss
+ params: rth=1k tcq=30p power=0.15m

* threshold
Vthp  thp  vss  0.3
Vthn  thn  vss  0.3
Bcmp  cmp  vss  V = 0.5 + 0.5*tanh((v(inp,inn) - rth*(i(Vthn) - i(Vthp))) / 1m)
Bclk  clk  vss  V = 0.5 + 0.5*tanh((v(ck,vss) - v(vdd,vss)/2) / 10m)

* decision flop
Abr   [cmp clk] [dcmp dclk] slicer_adc
Aff   dcmp dclk NULL NULL dq dqb slicer_ff
Aout  [dq dqb] [aq aqb] slicer_dac
Bq    q    vss  V = v(vdd,vss) * v(aq,vss)
Bqb   qb   vss  V = v(vdd,vss) * v(aqb,vss)

* loads and supply
Cip   inp  vss  {4f*cscale}
Cin   inn  vss  {4f*cscale}
Cck   ck   vss  {3f*cscale}
Bsup  vdd  vss  I = power/0.7

.model slicer_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
.model slicer_ff  d_dff (clk_delay={tcq} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model slicer_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends slicer

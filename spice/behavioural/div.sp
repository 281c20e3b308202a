* ---------------------------------------------------------------------------
* div.sp : behavioural divide-by-2, divide-by-2 chain
* ---------------------------------------------------------------------------
* rstb is sampled on ck0, so both stages leave reset on the same ck0 edge and ck4 rises
* on the first ck0 edge after that.
.subckt div ck0 rstb ck4 ck2g vdd vss
+ params: tcq=15p power=0.4m

Bclk  clk  vss  V = 0.5 + 0.5*tanh((v(ck0,vss) - v(vdd,vss)/2) / 10m)
Brst  rst  vss  V = 0.5 + 0.5*tanh((v(rstb,vss) - v(vdd,vss)/2) / 10m)
Abr   [clk rst] [dclk drstb] div_adc
Async drstb dclk NULL NULL dhold NULL div_ff
Ainv  dhold dreset div_inv

* toggle stages
Ad4   d4b  dclk NULL dreset d4  d4b  div_ff
Ad2   d2b  d4   NULL dreset d2  d2b  div_ff
Aout  [d4 d2] [a4 a2] div_dac
B4    ck4  vss  V = v(vdd,vss) * v(a4,vss)
B2    ck2g vss  V = v(vdd,vss) * v(a2,vss)

Cck   ck0  vss  {3f*cscale}
Bsup  vdd  vss  I = power/0.7

.model div_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
.model div_ff  d_dff (clk_delay={tcq} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model div_inv d_inverter (rise_delay=1e-13 fall_delay=1e-13)
.model div_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends div

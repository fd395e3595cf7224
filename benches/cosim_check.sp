integrator accumulator in ngspice through d_cosim on Icarus
.param vdd=0.7
.options method=trap

* STIMULUS
* Rising clock edges fall at 2n + 4n*k. Every input changes half a cycle
* after an edge, as the sampler drives early.
vclk clk 0 pulse(0 {vdd} 2n 10p 10p 1.99n 4n)
vrst rst_n 0 pwl(0 0 4.5n 0 4.51n {vdd})
vpre preset 0 pwl(0 0 4.5n 0 4.51n {vdd} 8.5n {vdd} 8.51n 0)
ven enable 0 pwl(0 0 8.5n 0 8.51n {vdd})
vear early 0 pwl(0 0 136.5n 0 136.51n {vdd})
vhi hi 0 {vdd}
vlo lo 0 0

* INPUT BRIDGES
aadc [clk rst_n enable early preset hi lo] [d_clk d_rst_n d_enable d_early d_preset d_hi d_lo] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)

* RTL
* Nodes bind to the module's inputs and outputs in declaration order, each
* vector MSB first. A count that does not match is only a warning, and the
* ports after the gap shift silently.
* preset_word = 500, preset_band = 20, Ki left at its reset value, no gear
aint [d_clk d_rst_n d_enable d_early d_preset
+ d_lo d_hi d_hi d_hi d_hi d_hi d_lo d_hi d_lo d_lo
+ d_hi d_lo d_hi d_lo d_lo
+ d_lo
+ d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo
+ d_lo d_lo]
+ [d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ d_bt30 d_bt29 d_bt28 d_bt27 d_bt26 d_bt25 d_bt24 d_bt23 d_bt22 d_bt21 d_bt20
+ d_bt19 d_bt18 d_bt17 d_bt16 d_bt15 d_bt14 d_bt13 d_bt12 d_bt11 d_bt10
+ d_bt9 d_bt8 d_bt7 d_bt6 d_bt5 d_bt4 d_bt3 d_bt2 d_bt1 d_bt0
+ d_at_low d_at_high] integrator_rtl

* The image path is taken from ngspice's working folder and lower-cased on the
* way in, so run from the project root (or a run folder holding a link named
* build) and keep the path in lower case. The model's own delay defaults to 1 ns.
.model integrator_rtl d_cosim(simulation="ivlng" sim_args=["build/rtl/integrator.vvp"] delay=5p)

* OUTPUT BRIDGES
adac_word [d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] dac_out
adac_band [d_bt30 d_bt29 d_bt28 d_bt27 d_bt26 d_bt25 d_bt24 d_bt23 d_bt22 d_bt21 d_bt20
+ d_bt19 d_bt18 d_bt17 d_bt16 d_bt15 d_bt14 d_bt13 d_bt12 d_bt11 d_bt10
+ d_bt9 d_bt8 d_bt7 d_bt6 d_bt5 d_bt4 d_bt3 d_bt2 d_bt1 d_bt0]
+ [bt30 bt29 bt28 bt27 bt26 bt25 bt24 bt23 bt22 bt21 bt20
+ bt19 bt18 bt17 bt16 bt15 bt14 bt13 bt12 bt11 bt10
+ bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0] dac_out
adac_flag [d_at_low d_at_high] [at_low at_high] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* READ-BACK
bword word 0 v=(v(w9)*512+v(w8)*256+v(w7)*128+v(w6)*64+v(w5)*32
+ +v(w4)*16+v(w3)*8+v(w2)*4+v(w1)*2+v(w0))/{vdd}
bband band 0 v=(v(bt0)+v(bt1)+v(bt2)+v(bt3)+v(bt4)+v(bt5)+v(bt6)+v(bt7)+v(bt8)+v(bt9)
+ +v(bt10)+v(bt11)+v(bt12)+v(bt13)+v(bt14)+v(bt15)+v(bt16)+v(bt17)+v(bt18)+v(bt19)
+ +v(bt20)+v(bt21)+v(bt22)+v(bt23)+v(bt24)+v(bt25)+v(bt26)+v(bt27)+v(bt28)+v(bt29)+v(bt30))/{vdd}

.tran 5p 280n 0 5p

* MEASURES
* Preset is taken at 6n, then early = 0 for the edges at 10n to 134n (32)
* and early = 1 from the edge at 138n.
.meas tran band_preset find v(band) at=8n
.meas tran word_preset find v(word) at=8n
.meas tran word_up31 find v(word) at=132n
.meas tran word_up32 find v(word) at=136n
.meas tran word_down1 find v(word) at=140n
.meas tran word_down32 find v(word) at=264n
.meas tran word_down33 find v(word) at=268n
.meas tran rise_per_32_cycles param='word_up32-word_preset'
.meas tran clock_to_word trig v(clk) val={vdd/2} td=133n rise=1 targ v(w0) val={vdd/2} td=133n rise=1
.meas tran clock_to_word_ps param='clock_to_word*1e12'
.end

* pulse-swallow divider at N = 10 to 16 on a 5.04 GHz clock

.include circuits/divider.sp

* SUPPLY
vsupply vdd 0 pwl(0 0 0.5n {vdd})

* SOLVER
* The loop bench's setting. The TSPC outputs float while their clocks are low and the operating
* point finds no solution, so the run starts from zero with a supply ramp.
.options method=gear maxord=2 itl1=1000 klu

* CLOCK SOURCE (5.04 GHz, 1.2 times the top of the ring's range)
vclock source 0 pulse(0 {vdd} 0.5n 10p 10p 89.2p 198.4p)

* PROGRAM LEVELS
* Each divider's p and s inputs are tied through 1 kOhm, as tie cells would hold them.
rone vdd one 1k
rzero zero 0 1k

* N = 10 (P = 5, S = 0)
rsource10 source in10 100
Nfirst10n  mid10 in10  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst10p  mid10 in10  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond10n clk10 mid10 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond10p clk10 mid10 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cmid10 mid10 0 0.15f
cspine10 clk10 0 20f
Xdivider10 vdd 0 clk10 one zero one zero zero div10 divider
Npfd10n pfd10 div10 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ PFD input
Npfd10p pfd10 div10 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb10n  bb10  div10 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ sampler input
Nbb10p  bb10  div10 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
cwire10 div10 0 0.15f
cpfd10 pfd10 0 0.15f
cbb10 bb10 0 0.15f

* N = 11 (P = 5, S = 1)
rsource11 source in11 100
Nfirst11n  mid11 in11  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst11p  mid11 in11  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond11n clk11 mid11 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond11p clk11 mid11 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cmid11 mid11 0 0.15f
cspine11 clk11 0 20f
Xdivider11 vdd 0 clk11 one zero one zero one div11 divider
Npfd11n pfd11 div11 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ PFD input
Npfd11p pfd11 div11 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb11n  bb11  div11 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ sampler input
Nbb11p  bb11  div11 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
cwire11 div11 0 0.15f
cpfd11 pfd11 0 0.15f
cbb11 bb11 0 0.15f

* N = 12 (P = 6, S = 0)
rsource12 source in12 100
Nfirst12n  mid12 in12  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst12p  mid12 in12  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond12n clk12 mid12 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond12p clk12 mid12 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cmid12 mid12 0 0.15f
cspine12 clk12 0 20f
Xdivider12 vdd 0 clk12 zero one one zero zero div12 divider
Npfd12n pfd12 div12 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ PFD input
Npfd12p pfd12 div12 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb12n  bb12  div12 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ sampler input
Nbb12p  bb12  div12 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
cwire12 div12 0 0.15f
cpfd12 pfd12 0 0.15f
cbb12 bb12 0 0.15f

* N = 13 (P = 6, S = 1)
rsource13 source in13 100
Nfirst13n  mid13 in13  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst13p  mid13 in13  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond13n clk13 mid13 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond13p clk13 mid13 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cmid13 mid13 0 0.15f
cspine13 clk13 0 20f
Xdivider13 vdd 0 clk13 zero one one zero one div13 divider
Npfd13n pfd13 div13 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ PFD input
Npfd13p pfd13 div13 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb13n  bb13  div13 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ sampler input
Nbb13p  bb13  div13 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
cwire13 div13 0 0.15f
cpfd13 pfd13 0 0.15f
cbb13 bb13 0 0.15f

* N = 14 (P = 7, S = 0)
rsource14 source in14 100
Nfirst14n  mid14 in14  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst14p  mid14 in14  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond14n clk14 mid14 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond14p clk14 mid14 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cmid14 mid14 0 0.15f
cspine14 clk14 0 20f
Xdivider14 vdd 0 clk14 one one one zero zero div14 divider
Npfd14n pfd14 div14 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ PFD input
Npfd14p pfd14 div14 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb14n  bb14  div14 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ sampler input
Nbb14p  bb14  div14 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
cwire14 div14 0 0.15f
cpfd14 pfd14 0 0.15f
cbb14 bb14 0 0.15f

* N = 15 (P = 7, S = 1)
rsource15 source in15 100
Nfirst15n  mid15 in15  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst15p  mid15 in15  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond15n clk15 mid15 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond15p clk15 mid15 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cmid15 mid15 0 0.15f
cspine15 clk15 0 20f
Xdivider15 vdd 0 clk15 one one one zero one div15 divider
Npfd15n pfd15 div15 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ PFD input
Npfd15p pfd15 div15 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb15n  bb15  div15 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ sampler input
Nbb15p  bb15  div15 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
cwire15 div15 0 0.15f
cpfd15 pfd15 0 0.15f
cbb15 bb15 0 0.15f

* N = 16 (P = 8, S = 0)
rsource16 source in16 100
Nfirst16n  mid16 in16  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst16p  mid16 in16  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond16n clk16 mid16 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond16p clk16 mid16 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cmid16 mid16 0 0.15f
cspine16 clk16 0 20f
Xdivider16 vdd 0 clk16 zero zero zero one zero div16 divider
Npfd16n pfd16 div16 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ PFD input
Npfd16p pfd16 div16 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb16n  bb16  div16 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07 $ sampler input
Nbb16p  bb16  div16 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
cwire16 div16 0 0.15f
cpfd16 pfd16 0 0.15f
cbb16 bb16 0 0.15f

* Each divider is measured over its first whole period after 3 ns, which for N = 16 ends by 9.4 ns. Gear at 1 ps to 3 ps steps leaves no trap ringing on the small stack nodes.
.tran 1p 9.8n uic 3p

* CLOCK
* High time is the fall after the rise, taken modulo one period since either may come first.
.meas tran clock_span trig v(clk16) val={vdd/2} td=3n rise=1 targ v(clk16) val={vdd/2} td=3n rise=21
.meas tran clock_period param='clock_span/20'

* N = 10
.meas tran n10_span trig v(div10) val={vdd/2} td=3n rise=1 targ v(div10) val={vdd/2} td=3n rise=2
.meas tran n10_rise when v(div10)={vdd/2} td=3n rise=1
.meas tran n10_fall when v(div10)={vdd/2} td=3n fall=1
.meas tran n10_ratio param='n10_span/clock_period'
.meas tran n10_count_error param='abs(n10_ratio-10) > 0.05 ? 1 : 0'
.meas tran n10_duty param='100*(n10_fall-n10_rise-floor((n10_fall-n10_rise)/n10_span)*n10_span)/n10_span'

* N = 11
.meas tran n11_span trig v(div11) val={vdd/2} td=3n rise=1 targ v(div11) val={vdd/2} td=3n rise=2
.meas tran n11_rise when v(div11)={vdd/2} td=3n rise=1
.meas tran n11_fall when v(div11)={vdd/2} td=3n fall=1
.meas tran n11_ratio param='n11_span/clock_period'
.meas tran n11_count_error param='abs(n11_ratio-11) > 0.05 ? 1 : 0'
.meas tran n11_duty param='100*(n11_fall-n11_rise-floor((n11_fall-n11_rise)/n11_span)*n11_span)/n11_span'

* N = 12
.meas tran n12_span trig v(div12) val={vdd/2} td=3n rise=1 targ v(div12) val={vdd/2} td=3n rise=2
.meas tran n12_rise when v(div12)={vdd/2} td=3n rise=1
.meas tran n12_fall when v(div12)={vdd/2} td=3n fall=1
.meas tran n12_ratio param='n12_span/clock_period'
.meas tran n12_count_error param='abs(n12_ratio-12) > 0.05 ? 1 : 0'
.meas tran n12_duty param='100*(n12_fall-n12_rise-floor((n12_fall-n12_rise)/n12_span)*n12_span)/n12_span'

* N = 13
.meas tran n13_span trig v(div13) val={vdd/2} td=3n rise=1 targ v(div13) val={vdd/2} td=3n rise=2
.meas tran n13_rise when v(div13)={vdd/2} td=3n rise=1
.meas tran n13_fall when v(div13)={vdd/2} td=3n fall=1
.meas tran n13_ratio param='n13_span/clock_period'
.meas tran n13_count_error param='abs(n13_ratio-13) > 0.05 ? 1 : 0'
.meas tran n13_duty param='100*(n13_fall-n13_rise-floor((n13_fall-n13_rise)/n13_span)*n13_span)/n13_span'

* N = 14
.meas tran n14_span trig v(div14) val={vdd/2} td=3n rise=1 targ v(div14) val={vdd/2} td=3n rise=2
.meas tran n14_rise when v(div14)={vdd/2} td=3n rise=1
.meas tran n14_fall when v(div14)={vdd/2} td=3n fall=1
.meas tran n14_ratio param='n14_span/clock_period'
.meas tran n14_count_error param='abs(n14_ratio-14) > 0.05 ? 1 : 0'
.meas tran n14_duty param='100*(n14_fall-n14_rise-floor((n14_fall-n14_rise)/n14_span)*n14_span)/n14_span'

* N = 15
.meas tran n15_span trig v(div15) val={vdd/2} td=3n rise=1 targ v(div15) val={vdd/2} td=3n rise=2
.meas tran n15_rise when v(div15)={vdd/2} td=3n rise=1
.meas tran n15_fall when v(div15)={vdd/2} td=3n fall=1
.meas tran n15_ratio param='n15_span/clock_period'
.meas tran n15_count_error param='abs(n15_ratio-15) > 0.05 ? 1 : 0'
.meas tran n15_duty param='100*(n15_fall-n15_rise-floor((n15_fall-n15_rise)/n15_span)*n15_span)/n15_span'

* N = 16
.meas tran n16_span trig v(div16) val={vdd/2} td=3n rise=1 targ v(div16) val={vdd/2} td=3n rise=2
.meas tran n16_rise when v(div16)={vdd/2} td=3n rise=1
.meas tran n16_fall when v(div16)={vdd/2} td=3n fall=1
.meas tran n16_ratio param='n16_span/clock_period'
.meas tran n16_count_error param='abs(n16_ratio-16) > 0.05 ? 1 : 0'
.meas tran n16_duty param='100*(n16_fall-n16_rise-floor((n16_fall-n16_rise)/n16_span)*n16_span)/n16_span'

* FIGURES
.meas tran count_error param='n10_count_error+n11_count_error+n12_count_error+n13_count_error+n14_count_error+n15_count_error+n16_count_error'
.meas tran duty_min_11 param='n11_duty < n10_duty ? n11_duty : n10_duty'
.meas tran duty_max_11 param='n11_duty > n10_duty ? n11_duty : n10_duty'
.meas tran duty_min_12 param='n12_duty < duty_min_11 ? n12_duty : duty_min_11'
.meas tran duty_max_12 param='n12_duty > duty_max_11 ? n12_duty : duty_max_11'
.meas tran duty_min_13 param='n13_duty < duty_min_12 ? n13_duty : duty_min_12'
.meas tran duty_max_13 param='n13_duty > duty_max_12 ? n13_duty : duty_max_12'
.meas tran duty_min_14 param='n14_duty < duty_min_13 ? n14_duty : duty_min_13'
.meas tran duty_max_14 param='n14_duty > duty_max_13 ? n14_duty : duty_max_13'
.meas tran duty_min_15 param='n15_duty < duty_min_14 ? n15_duty : duty_min_14'
.meas tran duty_max_15 param='n15_duty > duty_max_14 ? n15_duty : duty_max_14'
.meas tran duty_min_pct param='n16_duty < duty_min_15 ? n16_duty : duty_min_15'
.meas tran duty_max_pct param='n16_duty > duty_max_15 ? n16_duty : duty_max_15'


* Batch mode runs the .tran line again after the control section unless it quits here.
.control
run
rusage totalcputime
quit
.endc

.end

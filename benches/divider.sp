* pulse-swallow divider and div8 at 4 GHz

.include circuits/divider.sp

* SUPPLY
vsupply vdd 0 pwl(0 0 0.5n {vdd})

* CLOCK SOURCE (4 GHz)
vclock source 0 pulse(0 {vdd} 0.5n 15p 15p 110p 250p)

* N = 16 (P = 8, S = 0), div8 on the same clock
rsource16 source in16 100
Nfirst16n  mid16 in16  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst16p  mid16 in16  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond16n clk16 mid16 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond16p clk16 mid16 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cspine16 clk16 0 20f
Xdivider16 vdd 0 clk16 0 0 0 vdd 0 div16 divider
Xdiv8 vdd 0 clk16 mon div8

* N = 13 (P = 6, S = 1)
rsource13 source in13 100
Nfirst13n  mid13 in13  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst13p  mid13 in13  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond13n clk13 mid13 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond13p clk13 mid13 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cspine13 clk13 0 20f
Xdivider13 vdd 0 clk13 0 vdd vdd 0 vdd div13 divider

* N = 10 (P = 5, S = 0)
rsource10 source in10 100
Nfirst10n  mid10 in10  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirst10p  mid10 in10  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecond10n clk10 mid10 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecond10p clk10 mid10 vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cspine10 clk10 0 20f
Xdivider10 vdd 0 clk10 vdd 0 vdd 0 0 div10 divider

* N = 13 AT 7.2 GHZ (1.2 times the top of the ring at tt)
vfast fastsource 0 pulse(0 {vdd} 0.5n 8p 8p 61.4p 138.9p)
rsourcefast fastsource infast 100
Nfirstfastn  midfast infast  0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nfirstfastp  midfast infast  vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsecondfastn clkfast midfast 0   0   nmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
Nsecondfastp clkfast midfast vdd vdd pmos_lvt nfin=16 l=21n asej=1.716e-15 adej=1.716e-15 psej=5.28e-07 pdej=5.28e-07
cspinefast clkfast 0 20f
Xdividerfast vdd 0 clkfast 0 vdd vdd 0 vdd divfast divider

* NEXT STAGES (PFD and sampler inputs on divclk, a monitor flop on div8)
Npfd16n  pfd16  div16 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfd16p  pfd16  div16 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb16n   bb16   div16 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb16p   bb16   div16 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfd13n  pfd13  div13 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfd13p  pfd13  div13 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb13n   bb13   div13 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb13p   bb13   div13 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfd10n  pfd10  div10 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfd10p  pfd10  div10 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb10n   bb10   div10 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbb10p   bb10   div10 vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfdfastn pfdfast divfast 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Npfdfastp pfdfast divfast vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbbfastn  bbfast  divfast 0   0   nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nbbfastp  bbfast  divfast vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nmonn    monin  mon   0   0   nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nmonp    monin  mon   vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
cwire16 div16 0 0.15f
cwire13 div13 0 0.15f
cwire10 div10 0 0.15f
cwirefast divfast 0 0.15f
cwiremon mon 0 0.15f

* The TSPC outputs float while their clocks are low and the operating point finds no
* solution, so the run starts from zero with a supply ramp and is measured after 5 ns.
* The step is held to 1 ps because at 2 ps the trap rule rang on the small stack nodes at ff
* until the models returned NaN.
.tran 1p 17.5n uic

* PERIODS AND HIGH TIMES
.meas tran clock_span trig v(clk16) val={vdd/2} td=5n rise=1 targ v(clk16) val={vdd/2} td=5n rise=41
.meas tran clock_rise when v(clk16)={vdd/2} td=5n rise=1
.meas tran fast_span trig v(clkfast) val={vdd/2} td=5n rise=1 targ v(clkfast) val={vdd/2} td=5n rise=41

.meas tran n16_span trig v(div16) val={vdd/2} td=5n rise=1 targ v(div16) val={vdd/2} td=5n rise=3
.meas tran n16_rise when v(div16)={vdd/2} td=5n rise=1
.meas tran n16_fall when v(div16)={vdd/2} td=5n fall=1
.meas tran n13_span trig v(div13) val={vdd/2} td=5n rise=1 targ v(div13) val={vdd/2} td=5n rise=3
.meas tran n13_rise when v(div13)={vdd/2} td=5n rise=1
.meas tran n13_fall when v(div13)={vdd/2} td=5n fall=1
.meas tran n10_span trig v(div10) val={vdd/2} td=5n rise=1 targ v(div10) val={vdd/2} td=5n rise=3
.meas tran n10_rise when v(div10)={vdd/2} td=5n rise=1
.meas tran n10_fall when v(div10)={vdd/2} td=5n fall=1
.meas tran div8_span trig v(mon) val={vdd/2} td=5n rise=1 targ v(mon) val={vdd/2} td=5n rise=4
.meas tran nfast_span trig v(divfast) val={vdd/2} td=5n rise=1 targ v(divfast) val={vdd/2} td=5n rise=3
.meas tran nfast_rise when v(divfast)={vdd/2} td=5n rise=1
.meas tran nfast_fall when v(divfast)={vdd/2} td=5n fall=1

* FIGURES
.meas tran clock_period param='clock_span/40'
.meas tran n16_period param='n16_span/2'
.meas tran n13_period param='n13_span/2'
.meas tran n10_period param='n10_span/2'
.meas tran n16_ratio param='n16_period/clock_period'
.meas tran n13_ratio param='n13_period/clock_period'
.meas tran n10_ratio param='n10_period/clock_period'
.meas tran div8_ratio param='div8_span/3/clock_period'
.meas tran nfast_period param='nfast_span/2'
.meas tran nfast_ratio param='nfast_period/(fast_span/40)'
.meas tran prescaler_ok_7ghz param='abs(nfast_ratio-13) < 0.01 ? 1 : 0'

* High time is the fall after the rise, taken modulo one period since either may come first.
.meas tran n16_duty param='100*(n16_fall-n16_rise-floor((n16_fall-n16_rise)/n16_period)*n16_period)/n16_period'
.meas tran n13_duty param='100*(n13_fall-n13_rise-floor((n13_fall-n13_rise)/n13_period)*n13_period)/n13_period'
.meas tran n10_duty param='100*(n10_fall-n10_rise-floor((n10_fall-n10_rise)/n10_period)*n10_period)/n10_period'
.meas tran duty_odd param='abs(n13_duty-50) > abs(n10_duty-50) ? n13_duty : n10_duty'
.meas tran nfast_duty param='100*(nfast_fall-nfast_rise-floor((nfast_fall-nfast_rise)/nfast_period)*nfast_period)/nfast_period'
.meas tran duty_slow param='abs(n16_duty-50) > abs(duty_odd-50) ? n16_duty : duty_odd'
.meas tran divclk_duty_pct param='abs(nfast_duty-50) > abs(duty_slow-50) ? nfast_duty : duty_slow'
.meas tran latency_ps param='1e12*(n16_rise-clock_rise-floor((n16_rise-clock_rise)/clock_period)*clock_period)'

* Batch mode runs the .tran line again after the control section unless it quits here.
.control
run
rusage totalcputime
quit
.endc

.end

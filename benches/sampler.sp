Bang-bang sampler: decision for leading and lagging div, and switching point

* SUPPLY
Vsupply vdd 0 {vdd}

* STIMULUS
* ref rises at 1 ns + k*4 ns. div leads it by 50, -50, 5, -5, 50 and -50 ps in cycles 1 to 6
* (negative: div lags). In the search run div leads by {lead} in cycle 1.
.param tr=20p lead=0
Vref_src ref_s 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {2n-tr} 4n)
Vdiv_src div_s 0 PWL(0 0
+ {1n-50p-tr/2} 0 {1n-50p+tr/2} {vdd} {3n-tr/2} {vdd} {3n+tr/2} 0
+ {5n-50p-tr/2} 0 {5n-50p+tr/2} {vdd} {7n-tr/2} {vdd} {7n+tr/2} 0
+ {9n+50p-tr/2} 0 {9n+50p+tr/2} {vdd} {11n-tr/2} {vdd} {11n+tr/2} 0
+ {13n-5p-tr/2} 0 {13n-5p+tr/2} {vdd} {15n-tr/2} {vdd} {15n+tr/2} 0
+ {17n+5p-tr/2} 0 {17n+5p+tr/2} {vdd} {19n-tr/2} {vdd} {19n+tr/2} 0
+ {21n-50p-tr/2} 0 {21n-50p+tr/2} {vdd} {23n-tr/2} {vdd} {23n+tr/2} 0
+ {25n+50p-tr/2} 0 {25n+50p+tr/2} {vdd} {27n-tr/2} {vdd} {27n+tr/2} 0)
Vsearch_src search_s 0 PWL(0 0
+ {1n-tr/2} 0 {1n+tr/2} {vdd} {3n-tr/2} {vdd} {3n+tr/2} 0
+ {5n-lead-tr/2} 0 {5n-lead+tr/2} {vdd} {7n-tr/2} {vdd} {7n+tr/2} 0)

* DRIVERS
Nref1_p ref_i ref_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref1_n ref_i ref_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref2_p ref ref_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nref2_n ref ref_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ndiv1_p div_i div_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndiv1_n div_i div_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndiv2_p div div_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ndiv2_n div div_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nref3_p ref2_i ref_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref3_n ref2_i ref_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref4_p ref2 ref2_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nref4_n ref2 ref2_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsearch1_p search_i search_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsearch1_n search_i search_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nsearch2_p search search_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nsearch2_n search search_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07

* SAMPLERS
* the second one only serves the switching-point search
Xsampler vdd 0 ref div early bb_sampler
Cearly early 0 1f
Xsearch vdd 0 ref2 search early_search bb_sampler
Cearly_search early_search 0 1f

.control
* The runs start from zero with uic. At ss and -40 C the operating point of the clock
* drivers and the dynamic TSPC nodes does not converge, and cycle 0 settles everything.
tran 1p 30n 0 1p uic

* DECISIONS
* early is read 2.5 ns after each ref edge and again 0.1 ns after the next one, where the
* logic takes it. A figure only passes when all three cases of its kind were read right.
linearize v(early) v(vdd)
let half = v(vdd)[0]/2
let lead_read = 0
let lag_read = 0
let k = 1
while k < 7
  let first = v(early)[(1n + 4n*k + 2.5n)/1p]
  let last = v(early)[(1n + 4n*k + 4.1n)/1p]
  if k = 1 | k = 3 | k = 5
    if first > half & last > half
      let lead_read = lead_read + 1
    end
  else
    if first < half & last < half
      let lag_read = lag_read + 1
    end
  end
  let k = k + 1
end
let early_lead = 0
if lead_read = 3
  let early_lead = 1
end
let early_lag = 1
if lag_read = 3
  let early_lag = 0
end
print early_lead early_lag

* SWITCHING POINT
* Bisection on the lead of div in cycle 1 of the second sampler. The bounds live in
* shell variables because every run starts a new plot. The result is taken between the
* 50% crossings at the sampler pins, so the drivers' own skew drops out.
set low = -20e-12
set high = 20e-12
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam lead = $middle
  reset
  tran 1p 7.6n 0 1p uic
  linearize v(early_search) v(ref2) v(search) v(vdd)
  if v(early_search)[7.5n/1p] > v(vdd)[0]/2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let half = v(vdd)[0]/2
let window = v(ref2)[4900,5100]
let index = 4900 + mean(window lt half)*length(window)
let ref_edge = index - 1 + (half - v(ref2)[index-1])/(v(ref2)[index] - v(ref2)[index-1])
let window = v(search)[4900,5100]
let index = 4900 + mean(window lt half)*length(window)
let div_edge = index - 1 + (half - v(search)[index-1])/(v(search)[index] - v(search)[index-1])
let sampler_offset_ps = ($low + $high)/2*1e12 - $middle*1e12 + (ref_edge - div_edge)
if abs(($low + $high)/2) > 19.9p
  echo "Error: the switching point lies outside the search range of -20 to +20 ps"
end
print sampler_offset_ps
rusage totalcputime
.endc

.end

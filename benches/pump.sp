PFD and charge pump: current, up/down mismatch, dead zone and hold

* SUPPLY
Vsupply vdd 0 {vdd}

* STIMULUS
* ref rises at 1 ns + k*4 ns and div rises later by the cycle's offset, so a positive
* offset means ref leads and charge flows into vp. Offsets by cycle, with vp - vref:
*   1 to 11   0, +100, -100, +20, -20, +5, -5, +2, -2, +1, -1 ps at 0 mV
*   13 to 15  0, +100, -100 ps at -60 mV
*   17 to 19  0, +100, -100 ps at +60 mV
*   21, 22    +100, -100 ps at 0 mV with hold high
* Cycles 0, 12, 16 and 20 start the run or carry the steps and are not measured.
.param tr=20p
Vref_src ref_src 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {2n-tr} 4n)
Vdiv_src div_src 0 PWL(0 0
+ {1n-tr/2} 0 {1n+tr/2} {vdd} {3n-tr/2} {vdd} {3n+tr/2} 0
+ {5n-tr/2} 0 {5n+tr/2} {vdd} {7n-tr/2} {vdd} {7n+tr/2} 0
+ {9n+100p-tr/2} 0 {9n+100p+tr/2} {vdd} {11n-tr/2} {vdd} {11n+tr/2} 0
+ {13n-100p-tr/2} 0 {13n-100p+tr/2} {vdd} {15n-tr/2} {vdd} {15n+tr/2} 0
+ {17n+20p-tr/2} 0 {17n+20p+tr/2} {vdd} {19n-tr/2} {vdd} {19n+tr/2} 0
+ {21n-20p-tr/2} 0 {21n-20p+tr/2} {vdd} {23n-tr/2} {vdd} {23n+tr/2} 0
+ {25n+5p-tr/2} 0 {25n+5p+tr/2} {vdd} {27n-tr/2} {vdd} {27n+tr/2} 0
+ {29n-5p-tr/2} 0 {29n-5p+tr/2} {vdd} {31n-tr/2} {vdd} {31n+tr/2} 0
+ {33n+2p-tr/2} 0 {33n+2p+tr/2} {vdd} {35n-tr/2} {vdd} {35n+tr/2} 0
+ {37n-2p-tr/2} 0 {37n-2p+tr/2} {vdd} {39n-tr/2} {vdd} {39n+tr/2} 0
+ {41n+1p-tr/2} 0 {41n+1p+tr/2} {vdd} {43n-tr/2} {vdd} {43n+tr/2} 0
+ {45n-1p-tr/2} 0 {45n-1p+tr/2} {vdd} {47n-tr/2} {vdd} {47n+tr/2} 0
+ {49n-tr/2} 0 {49n+tr/2} {vdd} {51n-tr/2} {vdd} {51n+tr/2} 0
+ {53n-tr/2} 0 {53n+tr/2} {vdd} {55n-tr/2} {vdd} {55n+tr/2} 0
+ {57n+100p-tr/2} 0 {57n+100p+tr/2} {vdd} {59n-tr/2} {vdd} {59n+tr/2} 0
+ {61n-100p-tr/2} 0 {61n-100p+tr/2} {vdd} {63n-tr/2} {vdd} {63n+tr/2} 0
+ {65n-tr/2} 0 {65n+tr/2} {vdd} {67n-tr/2} {vdd} {67n+tr/2} 0
+ {69n-tr/2} 0 {69n+tr/2} {vdd} {71n-tr/2} {vdd} {71n+tr/2} 0
+ {73n+100p-tr/2} 0 {73n+100p+tr/2} {vdd} {75n-tr/2} {vdd} {75n+tr/2} 0
+ {77n-100p-tr/2} 0 {77n-100p+tr/2} {vdd} {79n-tr/2} {vdd} {79n+tr/2} 0
+ {81n-tr/2} 0 {81n+tr/2} {vdd} {83n-tr/2} {vdd} {83n+tr/2} 0
+ {85n+100p-tr/2} 0 {85n+100p+tr/2} {vdd} {87n-tr/2} {vdd} {87n+tr/2} 0
+ {89n-100p-tr/2} 0 {89n-100p+tr/2} {vdd} {91n-tr/2} {vdd} {91n+tr/2} 0)
Vhold_src hold_src 0 PWL(0 0 80.5n 0 {80.5n+tr} {vdd})

* DRIVERS
* Each source reaches its first inverter through 1 kOhm. Straight from the source, the gate-only net
* carried BSIM-CMG's NaN into the operating point at ff.
Rref_src ref_src ref_s 1k
Rdiv_src div_src div_s 1k
Rhold_src hold_src hold_s 1k
Nref1_p ref_i ref_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref1_n ref_i ref_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nref2_p ref ref_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nref2_n ref ref_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ndiv1_p div_i div_s vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndiv1_n div_i div_s 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Ndiv2_p div div_i vdd vdd pmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Ndiv2_n div div_i 0 0 nmos_lvt nfin=4 l=21n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nhold1_p hold_i hold_s vdd vdd pmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhold1_n hold_i hold_s 0 0 nmos_lvt nfin=1 l=21n asej=1.073e-16 adej=2.145e-16 psej=3.3e-08 pdej=7.25e-08
Nhold2_p hold hold_i vdd vdd pmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08
Nhold2_n hold hold_i 0 0 nmos_lvt nfin=2 l=21n asej=2.145e-16 adej=2.145e-16 psej=6.6e-08 pdej=6.6e-08

* DETECTOR
Xpfd vdd 0 ref div up upb dn dnb pfd
Vboost boost_s 0 0
Rboost boost_s boost 1k
Xpump vdd 0 up upb dn dnb hold boost ibias vp vref charge_pump

* BIAS
* Enabled from the start, so the operating point already holds the running reference.
Xbias vdd 0 vdd ibias bias_dac bias_gm bias_ring bias
Nload_dac bias_dac bias_dac vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07
Nload_gm bias_gm bias_gm vdd vdd pmos_lvt nfin=8 l=42n asej=8.58e-16 adej=8.58e-16 psej=2.64e-07 pdej=2.64e-07
Nload_ring bias_ring bias_ring vdd vdd pmos_lvt nfin=4 l=42n asej=4.29e-16 adej=4.29e-16 psej=1.32e-07 pdej=1.32e-07

* SOLVER
* The loop bench's setting. The static latches of the PFD need more than the default 100
* iterations to find the operating point at ss and -40 C.
.options method=gear maxord=2 itl1=1000 klu
* At ff and -40 C the operating point ran into NaN on every node. 10 GOhm from every node to ground,
* as in the loop bench, lets it converge and moves no figure.
.options rshunt=1e10

* VP FORCED AGAINST VREF
* The pump charge of each cycle is the integral of this source's current.
Vforce vp vref PWL(0 0 48.5n 0 48.55n -60m 64.5n -60m 64.55n 60m 80.5n 60m 80.55n 0)

.control
tran 1p 93n 0 1p

* CHARGE PER CYCLE
* from 1 ns before each ref edge to 3 ns after it
let charge = integ(i(vforce))
linearize charge
let q = vector(23)
let k = 0
while k < 23
  let q[k] = charge[(1n + 4n*k + 3n)/1p] - charge[(1n + 4n*k - 1n)/1p]
  let k = k + 1
end

* CURRENTS
* The extra 100 ps of one pulse carries Icp for 100 ps.
let up_mid = (q[2] - q[1])/100p
let dn_mid = (q[1] - q[3])/100p
let up_low = (q[14] - q[13])/100p
let dn_low = (q[13] - q[15])/100p
let up_high = (q[18] - q[17])/100p
let dn_high = (q[17] - q[19])/100p
let icp = (up_mid + dn_mid)/2
let icp_up_ua = up_mid*1e6
let icp_dn_ua = dn_mid*1e6

* MISMATCH
let mismatch_pct = 100*abs(up_mid - dn_mid)/icp
let worst = 200*abs(up_low - dn_low)/(up_low + dn_low)
if worst > mismatch_pct
  let mismatch_pct = worst
end
let worst = 200*abs(up_high - dn_high)/(up_high + dn_high)
if worst > mismatch_pct
  let mismatch_pct = worst
end

* GAIN NEAR ZERO
* Charge between +d and -d against 2*d*Icp. An offset whose gain falls below one half
* counts as dead zone; 0 means that none of 1, 2, 5 and 20 ps does.
let gain = vector(4)
let gain[0] = (q[10] - q[11])/(2p*icp)
let gain[1] = (q[8] - q[9])/(4p*icp)
let gain[2] = (q[6] - q[7])/(10p*icp)
let gain[3] = (q[4] - q[5])/(40p*icp)
let offset = vector(4)
let offset[0] = 1
let offset[1] = 2
let offset[2] = 5
let offset[3] = 20
let dead_zone_ps = 0
let gain_min_pct = 100*gain[0]
let gain_max_pct = 100*gain[0]
let k = 0
while k < 4
  if gain[k] < 0.5
    let dead_zone_ps = offset[k]
  end
  if 100*gain[k] < gain_min_pct
    let gain_min_pct = 100*gain[k]
  end
  if 100*gain[k] > gain_max_pct
    let gain_max_pct = 100*gain[k]
  end
  let k = k + 1
end

* HOLD
* vp sits on vref in these cycles, so the resistor carries nothing.
let hold_leak_na = abs(q[21])/4n*1e9
if abs(q[22])/4n*1e9 > hold_leak_na
  let hold_leak_na = abs(q[22])/4n*1e9
end

print icp_up_ua icp_dn_ua mismatch_pct dead_zone_ps gain_min_pct gain_max_pct hold_leak_na
rusage totalcputime
.endc

.end

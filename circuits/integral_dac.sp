.subckt integral_dac vdd vss w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 ibias iped itune wire=1

* PEDESTAL
Nrefped iped iped vdd vdd pmos_lvt nfin=6 l=42n         $ pmos.csv lvt-l42-vgs0.325: 1.6 uA/fin, gm/ID 16
Rped iped gped {20k*rfactor}
* The pedestal copies its reference 51 times, so this line's corner sets the bias block's share of
* the jitter and that of Rped. Both fall with a larger Cped, which leaves every DC level in place.
Cped gped vdd {80p*cfactor}                             $ 100 kHz, a quarter of the unit line's corner
Nped itune gped vdd vdd pmos_lvt nfin=306 l=42n         $ 51 x Nrefped, plus about 4% from its higher Vds

* UNIT MIRROR
Nrefunit ibias ibias vdd vdd pmos_lvt nfin=88 l=84n     $ pmos.csv lvt-l42-vgs0.225: 0.18 uA/fin, about half at l=84n
* 88 fins rather than 85, because the units run at a higher Vds and carry 3% more.
* A small Runit keeps the lag of the gate line low when the drains of switched units kick it.
Runit ibias gunit {20k*rfactor}
Cunit gunit vdd {20p*cfactor}                           $ 400 kHz

* DUMP
* Units steered away from itune sink into a diode at about the itune voltage, so their drains
* hardly move when they are switched and kick little charge into the filtered gate line.
* Nkeep holds the diode near that voltage when almost every unit is on.
Ndiode dump dump vss vss nmos_lvt nfin=48 l=42n         $ nmos.csv lvt-l42-vgs0.325: 2.5 uA/fin, as the ring's diode
Nkeep dump gunit vdd vdd pmos_lvt nfin=128 l=84n        $ 15 uA

* INPUT BUFFERS
Nin0p wb0 w0 vdd vdd pmos_lvt nfin=2 l=21n              $ inverter.csv lvt-f2-c2: 11 ps
Nin0n wb0 w0 vss vss nmos_lvt nfin=2 l=21n
Nin1p wb1 w1 vdd vdd pmos_lvt nfin=2 l=21n
Nin1n wb1 w1 vss vss nmos_lvt nfin=2 l=21n
Nin2p wb2 w2 vdd vdd pmos_lvt nfin=2 l=21n
Nin2n wb2 w2 vss vss nmos_lvt nfin=2 l=21n
Nin3p wb3 w3 vdd vdd pmos_lvt nfin=2 l=21n
Nin3n wb3 w3 vss vss nmos_lvt nfin=2 l=21n
Nin4p wb4 w4 vdd vdd pmos_lvt nfin=2 l=21n
Nin4n wb4 w4 vss vss nmos_lvt nfin=2 l=21n
Nin5p wb5 w5 vdd vdd pmos_lvt nfin=2 l=21n
Nin5n wb5 w5 vss vss nmos_lvt nfin=2 l=21n
Nin6p wb6 w6 vdd vdd pmos_lvt nfin=2 l=21n
Nin6n wb6 w6 vss vss nmos_lvt nfin=2 l=21n
Nin7p wb7 w7 vdd vdd pmos_lvt nfin=2 l=21n
Nin7n wb7 w7 vss vss nmos_lvt nfin=2 l=21n
Nin8p wb8 w8 vdd vdd pmos_lvt nfin=2 l=21n
Nin8n wb8 w8 vss vss nmos_lvt nfin=2 l=21n
Nin9p wb9 w9 vdd vdd pmos_lvt nfin=2 l=21n
Nin9n wb9 w9 vss vss nmos_lvt nfin=2 l=21n
Ntr0p wt0 wb0 vdd vdd pmos_lvt nfin=2 l=21n
Ntr0n wt0 wb0 vss vss nmos_lvt nfin=2 l=21n
Ntr1p wt1 wb1 vdd vdd pmos_lvt nfin=2 l=21n
Ntr1n wt1 wb1 vss vss nmos_lvt nfin=2 l=21n
Ntr2p wt2 wb2 vdd vdd pmos_lvt nfin=2 l=21n
Ntr2n wt2 wb2 vss vss nmos_lvt nfin=2 l=21n
Ntr3p wt3 wb3 vdd vdd pmos_lvt nfin=2 l=21n
Ntr3n wt3 wb3 vss vss nmos_lvt nfin=2 l=21n
Ntr4p wt4 wb4 vdd vdd pmos_lvt nfin=2 l=21n
Ntr4n wt4 wb4 vss vss nmos_lvt nfin=2 l=21n
Ntr5p wt5 wb5 vdd vdd pmos_lvt nfin=2 l=21n
Ntr5n wt5 wb5 vss vss nmos_lvt nfin=2 l=21n
Ntr6p wt6 wb6 vdd vdd pmos_lvt nfin=2 l=21n
Ntr6n wt6 wb6 vss vss nmos_lvt nfin=2 l=21n
Ntr7p wt7 wb7 vdd vdd pmos_lvt nfin=2 l=21n
Ntr7n wt7 wb7 vss vss nmos_lvt nfin=2 l=21n
Ntr8p wt8 wb8 vdd vdd pmos_lvt nfin=2 l=21n
Ntr8n wt8 wb8 vss vss nmos_lvt nfin=2 l=21n
Ntr9p wt9 wb9 vdd vdd pmos_lvt nfin=2 l=21n
Ntr9n wt9 wb9 vss vss nmos_lvt nfin=2 l=21n

* COLUMN DECODE
* col<c> is high when word[7:5] > c. Column 3 takes wt7 itself.
Ncol0p0 col0 wb5 vdd vdd pmos_lvt nfin=2 l=21n
Ncol0p1 col0 wb6 vdd vdd pmos_lvt nfin=2 l=21n
Ncol0p2 col0 wb7 vdd vdd pmos_lvt nfin=2 l=21n
Ncol0n0 col0 wb5 col0x0 vss nmos_lvt nfin=2 l=21n
Ncol0n1 col0x0 wb6 col0x1 vss nmos_lvt nfin=2 l=21n
Ncol0n2 col0x1 wb7 vss vss nmos_lvt nfin=2 l=21n
Ncol1p0 col1 wb6 vdd vdd pmos_lvt nfin=2 l=21n
Ncol1p1 col1 wb7 vdd vdd pmos_lvt nfin=2 l=21n
Ncol1n0 col1 wb6 col1x0 vss nmos_lvt nfin=2 l=21n
Ncol1n1 col1x0 wb7 vss vss nmos_lvt nfin=2 l=21n
Ncol2p0 col2u wb6 vdd vdd pmos_lvt nfin=2 l=21n
Ncol2p1 col2 wb5 col2u vdd pmos_lvt nfin=2 l=21n
Ncol2p2 col2 wb7 vdd vdd pmos_lvt nfin=2 l=21n
Ncol2n0 col2 wb6 col2d vss nmos_lvt nfin=2 l=21n
Ncol2n1 col2 wb5 col2d vss nmos_lvt nfin=2 l=21n
Ncol2n2 col2d wb7 vss vss nmos_lvt nfin=2 l=21n
Ncol4p0 col4u wb7 vdd vdd pmos_lvt nfin=2 l=21n
Ncol4p1 col4 wb6 col4u vdd pmos_lvt nfin=2 l=21n
Ncol4p2 col4 wb5 col4u vdd pmos_lvt nfin=2 l=21n
Ncol4n0 col4 wb7 vss vss nmos_lvt nfin=2 l=21n
Ncol4n1 col4 wb6 col4d vss nmos_lvt nfin=2 l=21n
Ncol4n2 col4d wb5 vss vss nmos_lvt nfin=2 l=21n
Ncol5p0 col5x0 wb7 vdd vdd pmos_lvt nfin=2 l=21n
Ncol5p1 col5 wb6 col5x0 vdd pmos_lvt nfin=2 l=21n
Ncol5n0 col5 wb7 vss vss nmos_lvt nfin=2 l=21n
Ncol5n1 col5 wb6 vss vss nmos_lvt nfin=2 l=21n
Ncol6p0 col6x0 wb7 vdd vdd pmos_lvt nfin=2 l=21n
Ncol6p1 col6x1 wb6 col6x0 vdd pmos_lvt nfin=2 l=21n
Ncol6p2 col6 wb5 col6x1 vdd pmos_lvt nfin=2 l=21n
Ncol6n0 col6 wb7 vss vss nmos_lvt nfin=2 l=21n
Ncol6n1 col6 wb6 vss vss nmos_lvt nfin=2 l=21n
Ncol6n2 col6 wb5 vss vss nmos_lvt nfin=2 l=21n

* ROW DECODE
* above<r> is high when word[9:8] > r, at<r> when it equals r. above1 is wt9 and above2 doubles as at3.
Nabove0p0 above0 wb8 vdd vdd pmos_lvt nfin=2 l=21n
Nabove0p1 above0 wb9 vdd vdd pmos_lvt nfin=2 l=21n
Nabove0n0 above0 wb8 above0x0 vss nmos_lvt nfin=2 l=21n
Nabove0n1 above0x0 wb9 vss vss nmos_lvt nfin=2 l=21n
Nabove2p0 above2x0 wb8 vdd vdd pmos_lvt nfin=2 l=21n
Nabove2p1 above2 wb9 above2x0 vdd pmos_lvt nfin=2 l=21n
Nabove2n0 above2 wb8 vss vss nmos_lvt nfin=2 l=21n
Nabove2n1 above2 wb9 vss vss nmos_lvt nfin=2 l=21n
Nat0p0 at0x0 wt8 vdd vdd pmos_lvt nfin=2 l=21n
Nat0p1 at0 wt9 at0x0 vdd pmos_lvt nfin=2 l=21n
Nat0n0 at0 wt8 vss vss nmos_lvt nfin=2 l=21n
Nat0n1 at0 wt9 vss vss nmos_lvt nfin=2 l=21n
Nat1p0 at1x0 wb8 vdd vdd pmos_lvt nfin=2 l=21n
Nat1p1 at1 wt9 at1x0 vdd pmos_lvt nfin=2 l=21n
Nat1n0 at1 wb8 vss vss nmos_lvt nfin=2 l=21n
Nat1n1 at1 wt9 vss vss nmos_lvt nfin=2 l=21n
Nat2p0 at2x0 wt8 vdd vdd pmos_lvt nfin=2 l=21n
Nat2p1 at2 wb9 at2x0 vdd pmos_lvt nfin=2 l=21n
Nat2n0 at2 wt8 vss vss nmos_lvt nfin=2 l=21n
Nat2n1 at2 wb9 vss vss nmos_lvt nfin=2 l=21n

* THERMOMETER UNITS
* Unit rc goes to itune when word[9:5] > 8r + c. Row 3 and column 7 keep the full gate with one
* input tied to vss, so every unit switches with the same delay.
Nsel00p0 sel00u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel00p1 off00 at0 sel00u vdd pmos_lvt nfin=1 l=21n
Nsel00p2 off00 col0 sel00u vdd pmos_lvt nfin=1 l=21n
Nsel00n0 off00 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel00n1 off00 at0 sel00d vss nmos_lvt nfin=1 l=21n
Nsel00n2 sel00d col0 vss vss nmos_lvt nfin=1 l=21n
Ndrv00p on00 off00 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv00n on00 off00 vss vss nmos_lvt nfin=1 l=21n
Nsrc00 u00 gunit vdd vdd pmos_lvt nfin=32 l=84n         $ 32 LSB
Nout00 itune off00 u00 vdd pmos_lvt nfin=4 l=21n        $ 8 LSB a fin, as in the binary bits
Ndump00 dump on00 u00 vdd pmos_lvt nfin=4 l=21n

Nsel01p0 sel01u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel01p1 off01 at0 sel01u vdd pmos_lvt nfin=1 l=21n
Nsel01p2 off01 col1 sel01u vdd pmos_lvt nfin=1 l=21n
Nsel01n0 off01 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel01n1 off01 at0 sel01d vss nmos_lvt nfin=1 l=21n
Nsel01n2 sel01d col1 vss vss nmos_lvt nfin=1 l=21n
Ndrv01p on01 off01 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv01n on01 off01 vss vss nmos_lvt nfin=1 l=21n
Nsrc01 u01 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout01 itune off01 u01 vdd pmos_lvt nfin=4 l=21n
Ndump01 dump on01 u01 vdd pmos_lvt nfin=4 l=21n

Nsel02p0 sel02u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel02p1 off02 at0 sel02u vdd pmos_lvt nfin=1 l=21n
Nsel02p2 off02 col2 sel02u vdd pmos_lvt nfin=1 l=21n
Nsel02n0 off02 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel02n1 off02 at0 sel02d vss nmos_lvt nfin=1 l=21n
Nsel02n2 sel02d col2 vss vss nmos_lvt nfin=1 l=21n
Ndrv02p on02 off02 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv02n on02 off02 vss vss nmos_lvt nfin=1 l=21n
Nsrc02 u02 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout02 itune off02 u02 vdd pmos_lvt nfin=4 l=21n
Ndump02 dump on02 u02 vdd pmos_lvt nfin=4 l=21n

Nsel03p0 sel03u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel03p1 off03 at0 sel03u vdd pmos_lvt nfin=1 l=21n
Nsel03p2 off03 wt7 sel03u vdd pmos_lvt nfin=1 l=21n
Nsel03n0 off03 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel03n1 off03 at0 sel03d vss nmos_lvt nfin=1 l=21n
Nsel03n2 sel03d wt7 vss vss nmos_lvt nfin=1 l=21n
Ndrv03p on03 off03 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv03n on03 off03 vss vss nmos_lvt nfin=1 l=21n
Nsrc03 u03 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout03 itune off03 u03 vdd pmos_lvt nfin=4 l=21n
Ndump03 dump on03 u03 vdd pmos_lvt nfin=4 l=21n

Nsel04p0 sel04u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel04p1 off04 at0 sel04u vdd pmos_lvt nfin=1 l=21n
Nsel04p2 off04 col4 sel04u vdd pmos_lvt nfin=1 l=21n
Nsel04n0 off04 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel04n1 off04 at0 sel04d vss nmos_lvt nfin=1 l=21n
Nsel04n2 sel04d col4 vss vss nmos_lvt nfin=1 l=21n
Ndrv04p on04 off04 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv04n on04 off04 vss vss nmos_lvt nfin=1 l=21n
Nsrc04 u04 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout04 itune off04 u04 vdd pmos_lvt nfin=4 l=21n
Ndump04 dump on04 u04 vdd pmos_lvt nfin=4 l=21n

Nsel05p0 sel05u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel05p1 off05 at0 sel05u vdd pmos_lvt nfin=1 l=21n
Nsel05p2 off05 col5 sel05u vdd pmos_lvt nfin=1 l=21n
Nsel05n0 off05 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel05n1 off05 at0 sel05d vss nmos_lvt nfin=1 l=21n
Nsel05n2 sel05d col5 vss vss nmos_lvt nfin=1 l=21n
Ndrv05p on05 off05 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv05n on05 off05 vss vss nmos_lvt nfin=1 l=21n
Nsrc05 u05 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout05 itune off05 u05 vdd pmos_lvt nfin=4 l=21n
Ndump05 dump on05 u05 vdd pmos_lvt nfin=4 l=21n

Nsel06p0 sel06u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel06p1 off06 at0 sel06u vdd pmos_lvt nfin=1 l=21n
Nsel06p2 off06 col6 sel06u vdd pmos_lvt nfin=1 l=21n
Nsel06n0 off06 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel06n1 off06 at0 sel06d vss nmos_lvt nfin=1 l=21n
Nsel06n2 sel06d col6 vss vss nmos_lvt nfin=1 l=21n
Ndrv06p on06 off06 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv06n on06 off06 vss vss nmos_lvt nfin=1 l=21n
Nsrc06 u06 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout06 itune off06 u06 vdd pmos_lvt nfin=4 l=21n
Ndump06 dump on06 u06 vdd pmos_lvt nfin=4 l=21n

Nsel07p0 sel07u above0 vdd vdd pmos_lvt nfin=1 l=21n
Nsel07p1 off07 at0 sel07u vdd pmos_lvt nfin=1 l=21n
Nsel07p2 off07 vss sel07u vdd pmos_lvt nfin=1 l=21n
Nsel07n0 off07 above0 vss vss nmos_lvt nfin=1 l=21n
Nsel07n1 off07 at0 sel07d vss nmos_lvt nfin=1 l=21n
Nsel07n2 sel07d vss vss vss nmos_lvt nfin=1 l=21n
Ndrv07p on07 off07 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv07n on07 off07 vss vss nmos_lvt nfin=1 l=21n
Nsrc07 u07 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout07 itune off07 u07 vdd pmos_lvt nfin=4 l=21n
Ndump07 dump on07 u07 vdd pmos_lvt nfin=4 l=21n

Nsel10p0 sel10u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel10p1 off10 at1 sel10u vdd pmos_lvt nfin=1 l=21n
Nsel10p2 off10 col0 sel10u vdd pmos_lvt nfin=1 l=21n
Nsel10n0 off10 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel10n1 off10 at1 sel10d vss nmos_lvt nfin=1 l=21n
Nsel10n2 sel10d col0 vss vss nmos_lvt nfin=1 l=21n
Ndrv10p on10 off10 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv10n on10 off10 vss vss nmos_lvt nfin=1 l=21n
Nsrc10 u10 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout10 itune off10 u10 vdd pmos_lvt nfin=4 l=21n
Ndump10 dump on10 u10 vdd pmos_lvt nfin=4 l=21n

Nsel11p0 sel11u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel11p1 off11 at1 sel11u vdd pmos_lvt nfin=1 l=21n
Nsel11p2 off11 col1 sel11u vdd pmos_lvt nfin=1 l=21n
Nsel11n0 off11 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel11n1 off11 at1 sel11d vss nmos_lvt nfin=1 l=21n
Nsel11n2 sel11d col1 vss vss nmos_lvt nfin=1 l=21n
Ndrv11p on11 off11 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv11n on11 off11 vss vss nmos_lvt nfin=1 l=21n
Nsrc11 u11 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout11 itune off11 u11 vdd pmos_lvt nfin=4 l=21n
Ndump11 dump on11 u11 vdd pmos_lvt nfin=4 l=21n

Nsel12p0 sel12u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel12p1 off12 at1 sel12u vdd pmos_lvt nfin=1 l=21n
Nsel12p2 off12 col2 sel12u vdd pmos_lvt nfin=1 l=21n
Nsel12n0 off12 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel12n1 off12 at1 sel12d vss nmos_lvt nfin=1 l=21n
Nsel12n2 sel12d col2 vss vss nmos_lvt nfin=1 l=21n
Ndrv12p on12 off12 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv12n on12 off12 vss vss nmos_lvt nfin=1 l=21n
Nsrc12 u12 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout12 itune off12 u12 vdd pmos_lvt nfin=4 l=21n
Ndump12 dump on12 u12 vdd pmos_lvt nfin=4 l=21n

Nsel13p0 sel13u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel13p1 off13 at1 sel13u vdd pmos_lvt nfin=1 l=21n
Nsel13p2 off13 wt7 sel13u vdd pmos_lvt nfin=1 l=21n
Nsel13n0 off13 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel13n1 off13 at1 sel13d vss nmos_lvt nfin=1 l=21n
Nsel13n2 sel13d wt7 vss vss nmos_lvt nfin=1 l=21n
Ndrv13p on13 off13 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv13n on13 off13 vss vss nmos_lvt nfin=1 l=21n
Nsrc13 u13 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout13 itune off13 u13 vdd pmos_lvt nfin=4 l=21n
Ndump13 dump on13 u13 vdd pmos_lvt nfin=4 l=21n

Nsel14p0 sel14u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel14p1 off14 at1 sel14u vdd pmos_lvt nfin=1 l=21n
Nsel14p2 off14 col4 sel14u vdd pmos_lvt nfin=1 l=21n
Nsel14n0 off14 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel14n1 off14 at1 sel14d vss nmos_lvt nfin=1 l=21n
Nsel14n2 sel14d col4 vss vss nmos_lvt nfin=1 l=21n
Ndrv14p on14 off14 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv14n on14 off14 vss vss nmos_lvt nfin=1 l=21n
Nsrc14 u14 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout14 itune off14 u14 vdd pmos_lvt nfin=4 l=21n
Ndump14 dump on14 u14 vdd pmos_lvt nfin=4 l=21n

Nsel15p0 sel15u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel15p1 off15 at1 sel15u vdd pmos_lvt nfin=1 l=21n
Nsel15p2 off15 col5 sel15u vdd pmos_lvt nfin=1 l=21n
Nsel15n0 off15 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel15n1 off15 at1 sel15d vss nmos_lvt nfin=1 l=21n
Nsel15n2 sel15d col5 vss vss nmos_lvt nfin=1 l=21n
Ndrv15p on15 off15 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv15n on15 off15 vss vss nmos_lvt nfin=1 l=21n
Nsrc15 u15 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout15 itune off15 u15 vdd pmos_lvt nfin=4 l=21n
Ndump15 dump on15 u15 vdd pmos_lvt nfin=4 l=21n

Nsel16p0 sel16u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel16p1 off16 at1 sel16u vdd pmos_lvt nfin=1 l=21n
Nsel16p2 off16 col6 sel16u vdd pmos_lvt nfin=1 l=21n
Nsel16n0 off16 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel16n1 off16 at1 sel16d vss nmos_lvt nfin=1 l=21n
Nsel16n2 sel16d col6 vss vss nmos_lvt nfin=1 l=21n
Ndrv16p on16 off16 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv16n on16 off16 vss vss nmos_lvt nfin=1 l=21n
Nsrc16 u16 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout16 itune off16 u16 vdd pmos_lvt nfin=4 l=21n
Ndump16 dump on16 u16 vdd pmos_lvt nfin=4 l=21n

Nsel17p0 sel17u wt9 vdd vdd pmos_lvt nfin=1 l=21n
Nsel17p1 off17 at1 sel17u vdd pmos_lvt nfin=1 l=21n
Nsel17p2 off17 vss sel17u vdd pmos_lvt nfin=1 l=21n
Nsel17n0 off17 wt9 vss vss nmos_lvt nfin=1 l=21n
Nsel17n1 off17 at1 sel17d vss nmos_lvt nfin=1 l=21n
Nsel17n2 sel17d vss vss vss nmos_lvt nfin=1 l=21n
Ndrv17p on17 off17 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv17n on17 off17 vss vss nmos_lvt nfin=1 l=21n
Nsrc17 u17 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout17 itune off17 u17 vdd pmos_lvt nfin=4 l=21n
Ndump17 dump on17 u17 vdd pmos_lvt nfin=4 l=21n

Nsel20p0 sel20u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel20p1 off20 at2 sel20u vdd pmos_lvt nfin=1 l=21n
Nsel20p2 off20 col0 sel20u vdd pmos_lvt nfin=1 l=21n
Nsel20n0 off20 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel20n1 off20 at2 sel20d vss nmos_lvt nfin=1 l=21n
Nsel20n2 sel20d col0 vss vss nmos_lvt nfin=1 l=21n
Ndrv20p on20 off20 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv20n on20 off20 vss vss nmos_lvt nfin=1 l=21n
Nsrc20 u20 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout20 itune off20 u20 vdd pmos_lvt nfin=4 l=21n
Ndump20 dump on20 u20 vdd pmos_lvt nfin=4 l=21n

Nsel21p0 sel21u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel21p1 off21 at2 sel21u vdd pmos_lvt nfin=1 l=21n
Nsel21p2 off21 col1 sel21u vdd pmos_lvt nfin=1 l=21n
Nsel21n0 off21 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel21n1 off21 at2 sel21d vss nmos_lvt nfin=1 l=21n
Nsel21n2 sel21d col1 vss vss nmos_lvt nfin=1 l=21n
Ndrv21p on21 off21 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv21n on21 off21 vss vss nmos_lvt nfin=1 l=21n
Nsrc21 u21 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout21 itune off21 u21 vdd pmos_lvt nfin=4 l=21n
Ndump21 dump on21 u21 vdd pmos_lvt nfin=4 l=21n

Nsel22p0 sel22u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel22p1 off22 at2 sel22u vdd pmos_lvt nfin=1 l=21n
Nsel22p2 off22 col2 sel22u vdd pmos_lvt nfin=1 l=21n
Nsel22n0 off22 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel22n1 off22 at2 sel22d vss nmos_lvt nfin=1 l=21n
Nsel22n2 sel22d col2 vss vss nmos_lvt nfin=1 l=21n
Ndrv22p on22 off22 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv22n on22 off22 vss vss nmos_lvt nfin=1 l=21n
Nsrc22 u22 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout22 itune off22 u22 vdd pmos_lvt nfin=4 l=21n
Ndump22 dump on22 u22 vdd pmos_lvt nfin=4 l=21n

Nsel23p0 sel23u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel23p1 off23 at2 sel23u vdd pmos_lvt nfin=1 l=21n
Nsel23p2 off23 wt7 sel23u vdd pmos_lvt nfin=1 l=21n
Nsel23n0 off23 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel23n1 off23 at2 sel23d vss nmos_lvt nfin=1 l=21n
Nsel23n2 sel23d wt7 vss vss nmos_lvt nfin=1 l=21n
Ndrv23p on23 off23 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv23n on23 off23 vss vss nmos_lvt nfin=1 l=21n
Nsrc23 u23 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout23 itune off23 u23 vdd pmos_lvt nfin=4 l=21n
Ndump23 dump on23 u23 vdd pmos_lvt nfin=4 l=21n

Nsel24p0 sel24u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel24p1 off24 at2 sel24u vdd pmos_lvt nfin=1 l=21n
Nsel24p2 off24 col4 sel24u vdd pmos_lvt nfin=1 l=21n
Nsel24n0 off24 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel24n1 off24 at2 sel24d vss nmos_lvt nfin=1 l=21n
Nsel24n2 sel24d col4 vss vss nmos_lvt nfin=1 l=21n
Ndrv24p on24 off24 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv24n on24 off24 vss vss nmos_lvt nfin=1 l=21n
Nsrc24 u24 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout24 itune off24 u24 vdd pmos_lvt nfin=4 l=21n
Ndump24 dump on24 u24 vdd pmos_lvt nfin=4 l=21n

Nsel25p0 sel25u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel25p1 off25 at2 sel25u vdd pmos_lvt nfin=1 l=21n
Nsel25p2 off25 col5 sel25u vdd pmos_lvt nfin=1 l=21n
Nsel25n0 off25 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel25n1 off25 at2 sel25d vss nmos_lvt nfin=1 l=21n
Nsel25n2 sel25d col5 vss vss nmos_lvt nfin=1 l=21n
Ndrv25p on25 off25 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv25n on25 off25 vss vss nmos_lvt nfin=1 l=21n
Nsrc25 u25 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout25 itune off25 u25 vdd pmos_lvt nfin=4 l=21n
Ndump25 dump on25 u25 vdd pmos_lvt nfin=4 l=21n

Nsel26p0 sel26u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel26p1 off26 at2 sel26u vdd pmos_lvt nfin=1 l=21n
Nsel26p2 off26 col6 sel26u vdd pmos_lvt nfin=1 l=21n
Nsel26n0 off26 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel26n1 off26 at2 sel26d vss nmos_lvt nfin=1 l=21n
Nsel26n2 sel26d col6 vss vss nmos_lvt nfin=1 l=21n
Ndrv26p on26 off26 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv26n on26 off26 vss vss nmos_lvt nfin=1 l=21n
Nsrc26 u26 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout26 itune off26 u26 vdd pmos_lvt nfin=4 l=21n
Ndump26 dump on26 u26 vdd pmos_lvt nfin=4 l=21n

Nsel27p0 sel27u above2 vdd vdd pmos_lvt nfin=1 l=21n
Nsel27p1 off27 at2 sel27u vdd pmos_lvt nfin=1 l=21n
Nsel27p2 off27 vss sel27u vdd pmos_lvt nfin=1 l=21n
Nsel27n0 off27 above2 vss vss nmos_lvt nfin=1 l=21n
Nsel27n1 off27 at2 sel27d vss nmos_lvt nfin=1 l=21n
Nsel27n2 sel27d vss vss vss nmos_lvt nfin=1 l=21n
Ndrv27p on27 off27 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv27n on27 off27 vss vss nmos_lvt nfin=1 l=21n
Nsrc27 u27 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout27 itune off27 u27 vdd pmos_lvt nfin=4 l=21n
Ndump27 dump on27 u27 vdd pmos_lvt nfin=4 l=21n

Nsel30p0 sel30u vss vdd vdd pmos_lvt nfin=1 l=21n
Nsel30p1 off30 above2 sel30u vdd pmos_lvt nfin=1 l=21n
Nsel30p2 off30 col0 sel30u vdd pmos_lvt nfin=1 l=21n
Nsel30n0 off30 vss vss vss nmos_lvt nfin=1 l=21n
Nsel30n1 off30 above2 sel30d vss nmos_lvt nfin=1 l=21n
Nsel30n2 sel30d col0 vss vss nmos_lvt nfin=1 l=21n
Ndrv30p on30 off30 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv30n on30 off30 vss vss nmos_lvt nfin=1 l=21n
Nsrc30 u30 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout30 itune off30 u30 vdd pmos_lvt nfin=4 l=21n
Ndump30 dump on30 u30 vdd pmos_lvt nfin=4 l=21n

Nsel31p0 sel31u vss vdd vdd pmos_lvt nfin=1 l=21n
Nsel31p1 off31 above2 sel31u vdd pmos_lvt nfin=1 l=21n
Nsel31p2 off31 col1 sel31u vdd pmos_lvt nfin=1 l=21n
Nsel31n0 off31 vss vss vss nmos_lvt nfin=1 l=21n
Nsel31n1 off31 above2 sel31d vss nmos_lvt nfin=1 l=21n
Nsel31n2 sel31d col1 vss vss nmos_lvt nfin=1 l=21n
Ndrv31p on31 off31 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv31n on31 off31 vss vss nmos_lvt nfin=1 l=21n
Nsrc31 u31 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout31 itune off31 u31 vdd pmos_lvt nfin=4 l=21n
Ndump31 dump on31 u31 vdd pmos_lvt nfin=4 l=21n

Nsel32p0 sel32u vss vdd vdd pmos_lvt nfin=1 l=21n
Nsel32p1 off32 above2 sel32u vdd pmos_lvt nfin=1 l=21n
Nsel32p2 off32 col2 sel32u vdd pmos_lvt nfin=1 l=21n
Nsel32n0 off32 vss vss vss nmos_lvt nfin=1 l=21n
Nsel32n1 off32 above2 sel32d vss nmos_lvt nfin=1 l=21n
Nsel32n2 sel32d col2 vss vss nmos_lvt nfin=1 l=21n
Ndrv32p on32 off32 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv32n on32 off32 vss vss nmos_lvt nfin=1 l=21n
Nsrc32 u32 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout32 itune off32 u32 vdd pmos_lvt nfin=4 l=21n
Ndump32 dump on32 u32 vdd pmos_lvt nfin=4 l=21n

Nsel33p0 sel33u vss vdd vdd pmos_lvt nfin=1 l=21n
Nsel33p1 off33 above2 sel33u vdd pmos_lvt nfin=1 l=21n
Nsel33p2 off33 wt7 sel33u vdd pmos_lvt nfin=1 l=21n
Nsel33n0 off33 vss vss vss nmos_lvt nfin=1 l=21n
Nsel33n1 off33 above2 sel33d vss nmos_lvt nfin=1 l=21n
Nsel33n2 sel33d wt7 vss vss nmos_lvt nfin=1 l=21n
Ndrv33p on33 off33 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv33n on33 off33 vss vss nmos_lvt nfin=1 l=21n
Nsrc33 u33 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout33 itune off33 u33 vdd pmos_lvt nfin=4 l=21n
Ndump33 dump on33 u33 vdd pmos_lvt nfin=4 l=21n

Nsel34p0 sel34u vss vdd vdd pmos_lvt nfin=1 l=21n
Nsel34p1 off34 above2 sel34u vdd pmos_lvt nfin=1 l=21n
Nsel34p2 off34 col4 sel34u vdd pmos_lvt nfin=1 l=21n
Nsel34n0 off34 vss vss vss nmos_lvt nfin=1 l=21n
Nsel34n1 off34 above2 sel34d vss nmos_lvt nfin=1 l=21n
Nsel34n2 sel34d col4 vss vss nmos_lvt nfin=1 l=21n
Ndrv34p on34 off34 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv34n on34 off34 vss vss nmos_lvt nfin=1 l=21n
Nsrc34 u34 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout34 itune off34 u34 vdd pmos_lvt nfin=4 l=21n
Ndump34 dump on34 u34 vdd pmos_lvt nfin=4 l=21n

Nsel35p0 sel35u vss vdd vdd pmos_lvt nfin=1 l=21n
Nsel35p1 off35 above2 sel35u vdd pmos_lvt nfin=1 l=21n
Nsel35p2 off35 col5 sel35u vdd pmos_lvt nfin=1 l=21n
Nsel35n0 off35 vss vss vss nmos_lvt nfin=1 l=21n
Nsel35n1 off35 above2 sel35d vss nmos_lvt nfin=1 l=21n
Nsel35n2 sel35d col5 vss vss nmos_lvt nfin=1 l=21n
Ndrv35p on35 off35 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv35n on35 off35 vss vss nmos_lvt nfin=1 l=21n
Nsrc35 u35 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout35 itune off35 u35 vdd pmos_lvt nfin=4 l=21n
Ndump35 dump on35 u35 vdd pmos_lvt nfin=4 l=21n

Nsel36p0 sel36u vss vdd vdd pmos_lvt nfin=1 l=21n
Nsel36p1 off36 above2 sel36u vdd pmos_lvt nfin=1 l=21n
Nsel36p2 off36 col6 sel36u vdd pmos_lvt nfin=1 l=21n
Nsel36n0 off36 vss vss vss nmos_lvt nfin=1 l=21n
Nsel36n1 off36 above2 sel36d vss nmos_lvt nfin=1 l=21n
Nsel36n2 sel36d col6 vss vss nmos_lvt nfin=1 l=21n
Ndrv36p on36 off36 vdd vdd pmos_lvt nfin=1 l=21n
Ndrv36n on36 off36 vss vss nmos_lvt nfin=1 l=21n
Nsrc36 u36 gunit vdd vdd pmos_lvt nfin=32 l=84n
Nout36 itune off36 u36 vdd pmos_lvt nfin=4 l=21n
Ndump36 dump on36 u36 vdd pmos_lvt nfin=4 l=21n
* BINARY BITS
* wb<k> reaches its output switch one gate ahead of wt<k>, so a rising bit makes before it breaks.
Nsrcb0 ub0 gunit vdd vdd pmos_lvt nfin=1 l=84n          $ 1 LSB
Noutb0 itune wb0 ub0 vdd pmos_lvt nfin=1 l=21n
Ndumpb0 dump wt0 ub0 vdd pmos_lvt nfin=1 l=21n
Nsrcb1 ub1 gunit vdd vdd pmos_lvt nfin=2 l=84n
Noutb1 itune wb1 ub1 vdd pmos_lvt nfin=1 l=21n
Ndumpb1 dump wt1 ub1 vdd pmos_lvt nfin=1 l=21n
Nsrcb2 ub2 gunit vdd vdd pmos_lvt nfin=4 l=84n
Noutb2 itune wb2 ub2 vdd pmos_lvt nfin=1 l=21n
Ndumpb2 dump wt2 ub2 vdd pmos_lvt nfin=1 l=21n
Nsrcb3 ub3 gunit vdd vdd pmos_lvt nfin=8 l=84n
Noutb3 itune wb3 ub3 vdd pmos_lvt nfin=1 l=21n
Ndumpb3 dump wt3 ub3 vdd pmos_lvt nfin=1 l=21n
Nsrcb4 ub4 gunit vdd vdd pmos_lvt nfin=16 l=84n
Noutb4 itune wb4 ub4 vdd pmos_lvt nfin=2 l=21n
Ndumpb4 dump wt4 ub4 vdd pmos_lvt nfin=2 l=21n

* WIRE LOAD
Cwgped gped vss {0.15f*wire}
Cwgunit gunit vss {0.15f*wire}
Cwdump dump vss {0.15f*wire}
Cwwb0 wb0 vss {0.15f*wire}
Cwwb1 wb1 vss {0.15f*wire}
Cwwb2 wb2 vss {0.15f*wire}
Cwwb3 wb3 vss {0.15f*wire}
Cwwb4 wb4 vss {0.15f*wire}
Cwwb5 wb5 vss {0.15f*wire}
Cwwb6 wb6 vss {0.15f*wire}
Cwwb7 wb7 vss {0.15f*wire}
Cwwb8 wb8 vss {0.15f*wire}
Cwwb9 wb9 vss {0.15f*wire}
Cwwt0 wt0 vss {0.15f*wire}
Cwwt1 wt1 vss {0.15f*wire}
Cwwt2 wt2 vss {0.15f*wire}
Cwwt3 wt3 vss {0.15f*wire}
Cwwt4 wt4 vss {0.15f*wire}
Cwwt5 wt5 vss {0.15f*wire}
Cwwt6 wt6 vss {0.15f*wire}
Cwwt7 wt7 vss {0.15f*wire}
Cwwt8 wt8 vss {0.15f*wire}
Cwwt9 wt9 vss {0.15f*wire}
Cwcol0x0 col0x0 vss {0.15f*wire}
Cwcol0x1 col0x1 vss {0.15f*wire}
Cwcol0 col0 vss {0.15f*wire}
Cwcol1x0 col1x0 vss {0.15f*wire}
Cwcol1 col1 vss {0.15f*wire}
Cwcol2u col2u vss {0.15f*wire}
Cwcol2d col2d vss {0.15f*wire}
Cwcol2 col2 vss {0.15f*wire}
Cwcol4u col4u vss {0.15f*wire}
Cwcol4d col4d vss {0.15f*wire}
Cwcol4 col4 vss {0.15f*wire}
Cwcol5x0 col5x0 vss {0.15f*wire}
Cwcol5 col5 vss {0.15f*wire}
Cwcol6x0 col6x0 vss {0.15f*wire}
Cwcol6x1 col6x1 vss {0.15f*wire}
Cwcol6 col6 vss {0.15f*wire}
Cwabove0x0 above0x0 vss {0.15f*wire}
Cwabove0 above0 vss {0.15f*wire}
Cwabove2x0 above2x0 vss {0.15f*wire}
Cwabove2 above2 vss {0.15f*wire}
Cwat0x0 at0x0 vss {0.15f*wire}
Cwat0 at0 vss {0.15f*wire}
Cwat1x0 at1x0 vss {0.15f*wire}
Cwat1 at1 vss {0.15f*wire}
Cwat2x0 at2x0 vss {0.15f*wire}
Cwat2 at2 vss {0.15f*wire}
Cwsel00u sel00u vss {0.15f*wire}
Cwsel00d sel00d vss {0.15f*wire}
Cwoff00 off00 vss {0.15f*wire}
Cwon00 on00 vss {0.15f*wire}
Cwu00 u00 vss {0.15f*wire}
Cwsel01u sel01u vss {0.15f*wire}
Cwsel01d sel01d vss {0.15f*wire}
Cwoff01 off01 vss {0.15f*wire}
Cwon01 on01 vss {0.15f*wire}
Cwu01 u01 vss {0.15f*wire}
Cwsel02u sel02u vss {0.15f*wire}
Cwsel02d sel02d vss {0.15f*wire}
Cwoff02 off02 vss {0.15f*wire}
Cwon02 on02 vss {0.15f*wire}
Cwu02 u02 vss {0.15f*wire}
Cwsel03u sel03u vss {0.15f*wire}
Cwsel03d sel03d vss {0.15f*wire}
Cwoff03 off03 vss {0.15f*wire}
Cwon03 on03 vss {0.15f*wire}
Cwu03 u03 vss {0.15f*wire}
Cwsel04u sel04u vss {0.15f*wire}
Cwsel04d sel04d vss {0.15f*wire}
Cwoff04 off04 vss {0.15f*wire}
Cwon04 on04 vss {0.15f*wire}
Cwu04 u04 vss {0.15f*wire}
Cwsel05u sel05u vss {0.15f*wire}
Cwsel05d sel05d vss {0.15f*wire}
Cwoff05 off05 vss {0.15f*wire}
Cwon05 on05 vss {0.15f*wire}
Cwu05 u05 vss {0.15f*wire}
Cwsel06u sel06u vss {0.15f*wire}
Cwsel06d sel06d vss {0.15f*wire}
Cwoff06 off06 vss {0.15f*wire}
Cwon06 on06 vss {0.15f*wire}
Cwu06 u06 vss {0.15f*wire}
Cwsel07u sel07u vss {0.15f*wire}
Cwsel07d sel07d vss {0.15f*wire}
Cwoff07 off07 vss {0.15f*wire}
Cwon07 on07 vss {0.15f*wire}
Cwu07 u07 vss {0.15f*wire}
Cwsel10u sel10u vss {0.15f*wire}
Cwsel10d sel10d vss {0.15f*wire}
Cwoff10 off10 vss {0.15f*wire}
Cwon10 on10 vss {0.15f*wire}
Cwu10 u10 vss {0.15f*wire}
Cwsel11u sel11u vss {0.15f*wire}
Cwsel11d sel11d vss {0.15f*wire}
Cwoff11 off11 vss {0.15f*wire}
Cwon11 on11 vss {0.15f*wire}
Cwu11 u11 vss {0.15f*wire}
Cwsel12u sel12u vss {0.15f*wire}
Cwsel12d sel12d vss {0.15f*wire}
Cwoff12 off12 vss {0.15f*wire}
Cwon12 on12 vss {0.15f*wire}
Cwu12 u12 vss {0.15f*wire}
Cwsel13u sel13u vss {0.15f*wire}
Cwsel13d sel13d vss {0.15f*wire}
Cwoff13 off13 vss {0.15f*wire}
Cwon13 on13 vss {0.15f*wire}
Cwu13 u13 vss {0.15f*wire}
Cwsel14u sel14u vss {0.15f*wire}
Cwsel14d sel14d vss {0.15f*wire}
Cwoff14 off14 vss {0.15f*wire}
Cwon14 on14 vss {0.15f*wire}
Cwu14 u14 vss {0.15f*wire}
Cwsel15u sel15u vss {0.15f*wire}
Cwsel15d sel15d vss {0.15f*wire}
Cwoff15 off15 vss {0.15f*wire}
Cwon15 on15 vss {0.15f*wire}
Cwu15 u15 vss {0.15f*wire}
Cwsel16u sel16u vss {0.15f*wire}
Cwsel16d sel16d vss {0.15f*wire}
Cwoff16 off16 vss {0.15f*wire}
Cwon16 on16 vss {0.15f*wire}
Cwu16 u16 vss {0.15f*wire}
Cwsel17u sel17u vss {0.15f*wire}
Cwsel17d sel17d vss {0.15f*wire}
Cwoff17 off17 vss {0.15f*wire}
Cwon17 on17 vss {0.15f*wire}
Cwu17 u17 vss {0.15f*wire}
Cwsel20u sel20u vss {0.15f*wire}
Cwsel20d sel20d vss {0.15f*wire}
Cwoff20 off20 vss {0.15f*wire}
Cwon20 on20 vss {0.15f*wire}
Cwu20 u20 vss {0.15f*wire}
Cwsel21u sel21u vss {0.15f*wire}
Cwsel21d sel21d vss {0.15f*wire}
Cwoff21 off21 vss {0.15f*wire}
Cwon21 on21 vss {0.15f*wire}
Cwu21 u21 vss {0.15f*wire}
Cwsel22u sel22u vss {0.15f*wire}
Cwsel22d sel22d vss {0.15f*wire}
Cwoff22 off22 vss {0.15f*wire}
Cwon22 on22 vss {0.15f*wire}
Cwu22 u22 vss {0.15f*wire}
Cwsel23u sel23u vss {0.15f*wire}
Cwsel23d sel23d vss {0.15f*wire}
Cwoff23 off23 vss {0.15f*wire}
Cwon23 on23 vss {0.15f*wire}
Cwu23 u23 vss {0.15f*wire}
Cwsel24u sel24u vss {0.15f*wire}
Cwsel24d sel24d vss {0.15f*wire}
Cwoff24 off24 vss {0.15f*wire}
Cwon24 on24 vss {0.15f*wire}
Cwu24 u24 vss {0.15f*wire}
Cwsel25u sel25u vss {0.15f*wire}
Cwsel25d sel25d vss {0.15f*wire}
Cwoff25 off25 vss {0.15f*wire}
Cwon25 on25 vss {0.15f*wire}
Cwu25 u25 vss {0.15f*wire}
Cwsel26u sel26u vss {0.15f*wire}
Cwsel26d sel26d vss {0.15f*wire}
Cwoff26 off26 vss {0.15f*wire}
Cwon26 on26 vss {0.15f*wire}
Cwu26 u26 vss {0.15f*wire}
Cwsel27u sel27u vss {0.15f*wire}
Cwsel27d sel27d vss {0.15f*wire}
Cwoff27 off27 vss {0.15f*wire}
Cwon27 on27 vss {0.15f*wire}
Cwu27 u27 vss {0.15f*wire}
Cwsel30u sel30u vss {0.15f*wire}
Cwsel30d sel30d vss {0.15f*wire}
Cwoff30 off30 vss {0.15f*wire}
Cwon30 on30 vss {0.15f*wire}
Cwu30 u30 vss {0.15f*wire}
Cwsel31u sel31u vss {0.15f*wire}
Cwsel31d sel31d vss {0.15f*wire}
Cwoff31 off31 vss {0.15f*wire}
Cwon31 on31 vss {0.15f*wire}
Cwu31 u31 vss {0.15f*wire}
Cwsel32u sel32u vss {0.15f*wire}
Cwsel32d sel32d vss {0.15f*wire}
Cwoff32 off32 vss {0.15f*wire}
Cwon32 on32 vss {0.15f*wire}
Cwu32 u32 vss {0.15f*wire}
Cwsel33u sel33u vss {0.15f*wire}
Cwsel33d sel33d vss {0.15f*wire}
Cwoff33 off33 vss {0.15f*wire}
Cwon33 on33 vss {0.15f*wire}
Cwu33 u33 vss {0.15f*wire}
Cwsel34u sel34u vss {0.15f*wire}
Cwsel34d sel34d vss {0.15f*wire}
Cwoff34 off34 vss {0.15f*wire}
Cwon34 on34 vss {0.15f*wire}
Cwu34 u34 vss {0.15f*wire}
Cwsel35u sel35u vss {0.15f*wire}
Cwsel35d sel35d vss {0.15f*wire}
Cwoff35 off35 vss {0.15f*wire}
Cwon35 on35 vss {0.15f*wire}
Cwu35 u35 vss {0.15f*wire}
Cwsel36u sel36u vss {0.15f*wire}
Cwsel36d sel36d vss {0.15f*wire}
Cwoff36 off36 vss {0.15f*wire}
Cwon36 on36 vss {0.15f*wire}
Cwu36 u36 vss {0.15f*wire}
Cwub0 ub0 vss {0.15f*wire}
Cwub1 ub1 vss {0.15f*wire}
Cwub2 ub2 vss {0.15f*wire}
Cwub3 ub3 vss {0.15f*wire}
Cwub4 ub4 vss {0.15f*wire}

.ends

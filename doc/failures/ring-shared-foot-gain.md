# Shared foot gives too little tuning gain

The first ring put all four latched stages on one NMOS foot, mirrored 5x from the itune diode, with the PMOS sources on vdd. Without band banks it ran at 5.8, 8.5 and 10.3 GHz for itune of 0.5, 1.0 and 1.5 mA, so frequency rose only as itune to the power 0.55.

The cause is the swing. The foot node settled between 0.22 and 0.32 V, lower at higher current, so the charge moved each cycle grew with the current that was meant to set the frequency.

We gave every stage its own header and foot. The two outputs of a stage now swing rail to rail, one charged from the header while the other discharges into the foot.

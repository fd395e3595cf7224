# Oscillator bench had no other temperature at the crossings

The first oscillator run at the slow_cold crossing (`signoff sim studies/crossings.toml oscillator --corner slow_cold`) stopped before its first simulation with `KeyError('slow_cold')`, and every row of the bench was reported as not measured. The same holds at every crossing.

## Cause

The bench measures its range and overlap rows at the corner's temperature and again at the other end of the temperature range. It looked that end up in a table keyed by the corner's name (tt, ss and ff), so a corner of any other name had none. The circuit took no part in it.

## Mend

The other end is now found from the corner's temperature: the end of -40 to 125 C farther from it. That gives 125 C at tt (25 C) and ff (-40 C) and -40 C at ss (125 C), exactly as the table did, so the sign-off corners run as before. At the crossings it gives 125 C for slow_cold and fast_passives_high and -40 C for fast_hot_low_supply and slow_passives_low. No row, window or setting of the bench changed. The runs at the crossings are still to be repeated with the mended bench.

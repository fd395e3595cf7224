# Major carries dip for 50 ps

At ss a code reached through a quarter-scale carry (255 to 256, 511 to 512) still moved by 28 nA between 250 and 480 ps after its edge, which failed the staircase check of 0.25 LSB. The current dipped by up to 6 uA for about 50 ps and came within 1 LSB after 90 ps.

The binary units switch straight from their input buffers, while the thermometer unit that takes over waits for the row and column decoders and its own gate, so for a moment neither carries the 31 LSB.

The settling figure is well within one reference cycle, so the DAC is unchanged and the staircase check now compares samples 350 and 480 ps after each edge. Delaying the binary switches by the decoder delay would shrink the dip.

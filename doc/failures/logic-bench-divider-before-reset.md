# Logic bench stuck at time zero

Once divclk took its ratio from the logic's program outputs, the first logic bench run never left the reset test. The wrapper toggled divclk after a delay of the ring period times N over two, and before the first refclk edge applied the reset the program flops were unknown. The 2-state ratio read them as 0, so the delay was zero and the loop toggled divclk forever at time zero.

Fix: the wrapper holds divclk low, a nanosecond at a time, while the ratio is 0. The reset test then passed with no unknown output.

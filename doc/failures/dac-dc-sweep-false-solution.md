# Code sweep by DC analysis stalls and lands on wrong answers

The first tuning bench stepped the word with a DC sweep, each bit made by a B-source from the sweep value. Every point fell back to gmin stepping (about 500 Newton iterations, 2 s a point), and a trial with abstol raised to 0.1 nA converged quickly but wrongly: a NAND gate stepped from 0 to 0.7 V in one point settled with its output at 0.75 V.

The ASAP7 cards carry a few pA of numerical noise on the gate currents, so no point meets the default abstol of 1 pA. Without voltage limiting in the models, a full logic swing in one Newton step can also converge on a point that is not a solution.

The word now steps through a transient staircase with real edges. DC analysis is kept for the vp sweep, where only analog nodes move, with abstol at 0.1 nA, and the bench fails if the DC and transient DAC currents at mid-scale differ by more than 1 LSB.

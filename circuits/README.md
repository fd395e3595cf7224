# Circuit notes

One hand-written subcircuit a leaf block, and the levels oscillator, divider and pll_core. Each device has the reason for its size beside it.

## Junction areas and perimeters

The kit's model cards set no junction parameters, so BSIM-CMG's own defaults apply: CJS 5e-4 F/m², CJSWS 5e-10 F/m, MJS 0.5, MJSWS 0.33, PBS and PBSWS 1 V, and no temperature terms (TCJ, TCJSW, TPB and TPBSW are 0). A device has junction charge only through the asej, adej, psej and pdej of its instance line, so every transistor line here carries all four. `make test` fails on a transistor line of circuits/ that lacks one (tests/test_junction.py, with a known-bad case in tests/cases/).

**Geometry.** Fin width 6.5 nm and fin pitch 27 nm (tfin and fpitch of the kit's cards, and the figures of the ASAP7 kit's paper: Clark et al., "ASAP7: A 7-nm finFET predictive process design kit", Microelectronics Journal 53, 2016, Table 1), contacted gate pitch 54 nm and gate length 21 nm from the same table. A source or drain region between two gates is 54 − 21 = 33 nm long.

**One region of one fin.** The doped fin meets the well at the fin's foot, inside the trench isolation, so its junction is the fin's footprint: area 6.5 × 33 = 214.5 nm². Its edge away from the gates runs along both sides of the fin, 2 × 33 = 66 nm. BSIM-CMG takes the edge under the gate in a separate term (CJSWGS × Weff0 × NFIN, zero by default), so psej and pdej leave it out. At a diffusion break the fin's cut end adds its 6.5 nm width. The fin pitch does not enter: the merged epitaxy above the isolation is not a junction, and the junctions of neighbouring fins do not touch.

**Shared diffusion.** A region between two gates belongs half to each device on either side:
- A device of two or more fins is drawn as an even number of fingers with its drain inside, and its outer source regions abut the next device on the same net (a rail or a shared foot or head). Both terminals therefore own half a region a fin: area nfin × 107.25 nm², perimeter nfin × 33 nm.
- A one-fin device is one finger. A terminal on a rail abuts its neighbour's, and a terminal on the inner node of a stack (two source or drain terminals, no gate, not a port) lies between its two gates: both own half a region. Any other terminal ends at a diffusion break and owns a whole one: area 214.5 nm², perimeter 72.5 nm.

With this rule a 100-fin nmos drain at tt and Vds = 0.35 V goes from 1.15 fF to 2.65 fF (op run of one device on the kit's cards, cjdt 1.50 fF). The rule leaves out the outer source regions of a folded device that end at a diffusion break (at most 1/F of its source junction for F fingers), which sit on rails or feet.

**Where the rule is loose.** Two cases are counted by the rule as shared although a drawn device would not share them.
- An odd fin count of three or more (25 of the 1,384 transistor lines) is taken at the same share a fin as an even count, as if the device were two fingers of nfin/2 fins. A drawn odd device is one finger, or two fingers of one fin more in all, so its drain sits at an edge. If that edge ends at a diffusion break, the drain owns up to twice the rule's area and a little more perimeter.
- A source of two or more fins that is neither on a rail nor on a net shared by another device has nothing to abut, so its outer regions end at diffusion breaks. In the circuits here these are only the two resistor-degenerated devices of the bias core (N2 on ns, 16 fins, and Nb on nx, 8 fins). Their sources move only with the bias point, so the charge left out there does not enter any switching edge.

`scripts/junctions.py` writes the rule's values (hopvine/junction.py) onto every transistor line that lacks them and leaves a line that has all four as it is; the bench drivers in benches/ carry the same rule.

# Loop bench at tt stops on the tree with the falling reference and the band line drivers

`signoff sim signoff/hopvine.toml loop --corner tt` on the tree with the bias block's falling reference, the 80 pF pedestal line and the band line drivers ran its fit (band 5, word 499.05, 4.94 GHz/mA), pump, divider and settling run (start 103.3 ps, lock 13.69 ps, pull 1 LSB). Two decks then stopped:

- The whole transistor run with the late step ended with "Timestep too small" at 41.5 ns, with no node named.
- The hold case, 48 released cycles at the 3 ps step limit, ended with "Timestep too small" at 254 ns on the branch of the source that drives `hold`.

The same bench ran whole at ss on this tree, and its probe and transistor runs at ff ran in a development run with the ring kicked at 0°. The hold case had run at tt on the tree before these circuit changes (1.28 ps over the last 8 released cycles).

Cause not found yet. Both decks now hold the band line drivers' 124 devices, and the hold case lost its window breakpoints, so the edges of `hold` and of the reference are announced to the solver only by their sources. Every loop row stays open with the tt figures of this run until the decks run through.

On the junction-loaded circuits the late-step run and the hold case ran through at tt with the same 3 ps step limit (failure note on the loop bench's divider deck without an operating point), so the stops did not recur there. Their cause on the bare circuits was not found.

# Sampler bench lost its first figures

A debugging line in the control block, `echo ... > /dev/stderr`, emptied the log. ngspice opens /dev/stderr as a new file, which truncates a log that holds both streams, so early_lead and early_lag vanished and only the last figure was left.

The bench writes nothing to /dev/stderr any more. Figures are printed with print only.

# Replica copies read low because of drain voltage

The input stage run alone at tt placed the main N turn-on 17 mV, the auxiliary P turn-off 27 mV and the auxiliary N turn-off 45 mV away from what the replica copies predict. The gm bench at tt reports switch-over gaps of +63 mV and -63 mV against the 30 mV tolerance.

Cause: each copy in the replica is diode-connected, so it runs at a V_DS of about 0.7 V, while the pair devices see 2.5 to 2.9 V. Drain-induced barrier lowering then gives the pairs more current at the same gate voltage. Lengthening the auxiliary N pair from 0.5 um to 1 um cut its error from 96 mV to 72 mV (before the 15 % share was chosen).

Status: open, listed in signoff/pending. The fix under study gives each key copy its drain through a source follower, which lifts its V_DS to about 1.5 V; the remaining error would then be trimmed by the share.

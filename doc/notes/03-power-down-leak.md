# Power-down current of 200 uA

With en low, the start-up bench measured 224 uA and then 57 uA from the supply.

Cause: the pull-up on the gate of the P-side replica shunt (pa_f) fought the level-shifting follower below it, whose gate floated low, so both conducted. A second pull-up placed on pa_c then opened a path backwards through the replica copy, the replica resistor and the follower copy.

Fix: series switches in the drains of both level shifters (XPLS, XNLS), and no pull-up on pa_c. The start-up bench at tt now reads 0.04 uA with en low.

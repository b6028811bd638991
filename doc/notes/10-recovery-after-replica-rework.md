# Slower recovery after the replica rework

After the replica rework of note 07 (commit 406b8f3), `signoff sim signoff/sample_buffer.toml step --corner ss_hot` gave a falling settling time of 109 ns against 98 ns before, and the readout bench at ff_hot 4.7 mV against 2.6 mV.

Cause: the tail of each step is the recovery of the shift chain on the inp side. A chain that was clipped at a rail holds too little voltage on its bypass capacitor, and the current that recharges it flows through the 1 kohm source resistance of the bench, so the input of the buffer itself is off by R_s C dV/dt. Probing the step at ss_hot showed the auxiliary P gate recovering with a time constant of about 37 ns in both designs, and an excursion about 1.5 times larger after the rework, because the shift now has its correct, larger value at ss_hot (the old one was short by tens of mV). Holding the replica lines (plift, ndrop, nshift, pshift) with 100 pF in a scratch copy of the readout deck at ff_hot moved the output 100 ns after the worst edge by at most 7 mV of its 245 mV error, so the disturbance of those lines is not the cause.

Runs on the way (scratch worktrees, one bench at one corner):

- Bypass capacitors doubled (1.6 pF and 1.2 pF) with a faster bottom mirror: loop flatness at ff_cold 26.6 %, but falling settling 210 ns at ss_hot and readout 71 mV at ff_hot. Rejected: the error grows with the capacitance.
- Bypass 1.5 times larger with 20 kohm resistors: settling 141 ns. Rejected.
- Resistors 30 kohm to 20 kohm at 1.5 times the current, bypass unchanged: settling 98.5 ns at ss_hot, readout 0.66 mV at ff_hot. Resistors at 15 kohm (twice the current): 94 ns and 0.25 mV, but six branches at twice the current would put the supply near an estimated 1.18 mA at tt against the 1.2 mA limit (estimated from the branch currents, not simulated).

Fix: shift and replica resistors 20 kohm (rppd w=1u l=76.5u), replica current about 64 uA at tt, the four shunts and their copies 1.5 times wider. With the final design (commit fed5879): falling settling 98.3 ns at ss_hot, readout 0.33 mV at ff_hot, supply current 1.074 mA at tt. The falling step at ss_hot stays within 2 ns of its limit.

Source: all figures are from the schematic: `signoff sim signoff/sample_buffer.toml BENCH --corner C` in scratch worktrees of the commits named, and scratch copies of the step and readout decks with extra probes.

# Slow tail after the falling step

The step bench at ss_hot settled in 98.3 ns after the falling step (limit 100 ns) and in 60.0 ns after the rising one. The output slewed and undershot by about 27 mV, then crept back with a time constant near 23 ns (13.1 mV at 30 ns, 4.6 mV at 60 ns, 0.8 mV at 100 ns).

Cause: the waveforms of the chain nodes show that the output follows inp closely during the tail, and that inp itself is 10.3 mV above its final value at 30 ns. At 2.0 V and a 3.0 V supply the P-side chain of inp is clipped: gate_pb sits at 2.86 V, held by its lift source near VDD, the follower is nearly off (V_SG 0.16 V) and the bypass capacitor XCPB holds 0.86 V instead of the 1.67 V shift. After the step to 1.0 V the chain comes out of clip, and the 0.81 V difference is recharged through the 20 kohm shift resistor. That charge is drawn from inp through the 1 kohm source, so the tail amplitude is about 0.81 V times 1 kohm / 20 kohm and its time constant is the resistor times the bypass and gate capacitance. The N-side chain goes into clip on the same edge, which is fast because the charge leaves through the sink. On the rising step the P-side chain enters clip and the lift source's drain junction clamps gate_pb, so no slow tail remains there.

The settling time is therefore about the slew time plus R times C times the logarithm of (0.81 V times 1 kohm / R) over 1 mV. A smaller bypass capacitor shortens the tail without changing its amplitude, but lowers the auxiliary gate's response at high frequency (the divider C / (C + C_gate)), which lowers the bandwidth near the rails and so the flatness.

## Attempts

Attempts 1, 2, 3 and 5 were run on scratch copies of the run folders of `signoff sim signoff/sample_buffer.toml BENCH --corner C` at commit 112a9c2, with the cell netlist edited and ngspice run directly. Attempt 4 was run with `signoff sim` (step, loop and gm at every corner) in a working tree that held the change. The folders were not kept, and every figure is from the schematic, with the gm bench of 112a9c2 (device currents).

| Attempt | Change | Falling / rising step, ss_hot (ns) | Flatness ss_cold 3.6 V / ff_hot 3.6 V (%) | Low switch-over gap ss_hot / tt / ff_cold (mV) |
|---|---|---|---|---|
| none | as at 112a9c2 | 98.3 / 60.0 | 29.7 / 26.7 | -15.5 / 2.0 / 18.0 |
| 1 | bypass 0.8 to 0.6 pF (P side) and 0.6 to 0.45 pF (N side) | 77.6 / 46.9 | 31.7 / 28.7 | not run |
| 2 | P-side bypass 0.6 pF only, auxiliary P pair 54 to 66 um with its three replica copies scaled alike | 78.3 / 60.6 | 28.1 / 27.3 | not run |
| 3 | as 2, main N tail l=2u (w=60u) and its copy XNTB l=2u | not run | 24.8 / 31.8 | not run / -6.1 / not run |
| 4 | as 2, main N tail w=54u l=2u, XNTB 10.3u l=2u | 77.6 / 61.9 | 18.3 / 25.9 | -24.7 / 1.7 / 27.5 |
| 5 | as 2, main N tail w=42u l=1.5u, XNTB 7.8u l=1.5u | not run | not run / 25.4 | -20.3 / 4.6 / 28.6 |

Attempt 1 missed the locked flatness row at ss_cold and 3.6 V. The longer main N tail in attempts 3 to 5 removes most of the rise of the pair current with common mode (from 21 % to 11 % between 1 V and 3 V at tt), which is what makes the mid-rail bandwidth climb, but the tail then mirrors the 1 um nbias reference at another length, and the ratio follows temperature. The low switch-over gap spread from 33 mV to about 49 to 52 mV over the corners, and the gm bench that reads port currents adds about 2 mV at ff_cold, which leaves no room against the 30 mV rows.

Attempt 2 is kept: the falling step at ss_hot settles in 78.3 ns, within the 85 ns aimed for, and the flatness moves by less than a point. The flatness aim of 25 % is not reached at ss_cold and 3.6 V nor at ff_hot. The figures of the design as kept, after extraction, are in README section 2.

Source: schematic, in the runs named above.

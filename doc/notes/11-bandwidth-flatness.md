# Bandwidth flatness at the fast corners

The CI run of commit 4fbeda1 gave a unity-gain bandwidth flatness of 36.8 % at ff_cold against the 30 % limit (23 to 28 % elsewhere). After the replica rework of note 07 the switch-overs are aligned, and `signoff sim signoff/sample_buffer.toml loop` gave 36.5 % at ff_cold and 30.5 % at ff_hot (commit ee29981).

Cause: at ff_cold the bandwidth runs from 61 MHz at VDD - 0.2 V to 83 MHz near 2.6 V, while the input gm at 1 kHz moves by only 10 %. Near VDD only the N-type pairs conduct; the auxiliary N pair gave less gm than the main P pair it replaces at the fast corners, its gate loses some swing to the bypass divider at the unity-gain frequency, and the N pairs take most of each top source current, so the top cascodes and the side-a mirror path slow down (note 08).

Attempts (scratch copies of the loop deck at a few common modes, then the loop bench):

1. Bypass capacitors doubled and a bottom mirror of 36 um2 at the same W/L: 26.6 % at ff_cold, but the step and readout benches failed by far (note 10). Rejected.
2. The faster mirror alone: phase margin 65 to 70 deg and 34.2 % at ff_cold, but it raised the bandwidth at mid-rail more than near the rails, and the loop bench at ss_cold gave 30.9 % with it against 29.6 % without. Rejected; the mirror is back at 54u/1.5u.
3. Main and auxiliary tails at L = 2 um and the same W/L: less tail current, bandwidth lower everywhere, 31 % at ff_cold over eight sampled common modes of a scratch loop deck. Rejected.
4. Auxiliary N pair 30 um to 50 um (its replica copies scaled alike) and top sources 108 uA to 131 uA (28 fingers). Kept.

Result with attempt 4 (commit fed5879, loop bench one corner at a time): 22.8 % at tt, 25.0 % at ss_cold, 22.2 % at ss_hot, 24.5 % at ff_cold, 26.7 % at ff_hot. Costs: supply current 1.074 mA at tt (limit 1.2 mA), lowest summing margin 16.4 mV at ss_cold (was 42.9 mV), DC gain 91.4 dB at tt (stretch row, at least 90 dB).

Source: all figures are from the schematic: the loop bench (`signoff sim signoff/sample_buffer.toml loop --corner C`) at the commits named, and for attempt 3 a scratch copy of the loop deck at eight common modes; the final figures are confirmed by the CI run of commit 47e2b4c (README).

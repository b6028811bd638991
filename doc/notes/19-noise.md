# Noise of the kit's poly resistors and of the follower

The follower's noise figures come from `.noise` in benches/noise.sp, so they are only as good as the noise that the kit's device models make. The MOS models (PSP 103) give thermal and flicker noise of their own. The poly resistors are r3_cmc devices loaded from OSDI, whose noise had not been checked, and the rppd shift and nulling resistors sit directly in the signal path.

## Resistor check

benches/resistor_noise.sp drives a lone rppd, rhigh and rsil, each w=2u l=20u with its body on ground, from a current source with no DC current, and compares the output density with sqrt(4kTR) for the resistance read at 1 uA. The check is part of `make noise` (records/noise.toml, rows rppd_thermal, rhigh_thermal and rsil_thermal, 0.95 to 1.05), so a kit update that drops the noise fails there.

| Resistor | Resistance (ohm) | Density (nV/rtHz) | Against sqrt(4kTR) |
|---|---|---|---|
| rppd | 2619.5 | 6.589 | 1.000 |
| rhigh | 14246.7 | 15.37 | 1.000 |
| rsil | 73.81 | 1.106 | 1.000 |

All three resistors make exactly the thermal noise of their resistance, flat from 1 kHz to 100 MHz within 0.03 % (rhigh falls by that much at 100 MHz because of its own capacitance). The models also carry flicker parameters (kfn, afn, bfn), which this check leaves out because no current flows. In the buffer the flicker noise of the resistors is simulated with the rest.

## Where the noise comes from

ngspice's integrated plot lists every device's share of the output noise from 1 kHz to 100 MHz. Summed over the fingers of each drawn device (in quadrature), the largest shares at tt are listed in the following table.

| Input level | Output noise (uV rms) | Largest shares (uV rms each) |
|---|---|---|
| 0.3 V | 221 | lift sources of the P-side gates XSPPA and XSPPB (line plift), 149 and 150 |
| mid-rail | 132 | top sources XM1, XM2 (77, 75) and bottom mirror XM9, XM10 (75, 75) of the summing stage |
| VDD - 0.3 V | 217 | drop sinks of the N-side gates XSNNA and XSNNB (line ndrop), 150 and 152 |

Near each rail the auxiliary pair takes its input through a 20 kohm shift resistor, and the lift source or drop sink that sets the shift current drives its noise current straight into that resistor, so it appears at the auxiliary gate as input noise. The two sources of the active side carry about 90 % of the noise power there, and the white density at 1 MHz is 46 to 47 nV/rtHz near either rail against 12.9 nV/rtHz at mid-rail. A quieter shift needs a larger resistor at a smaller current, or a source of lower gm at the same current, and either one moves the switch-over replicas with it. Nothing has been changed.

No share is negative or undefined at any of the three levels. measure/noise.py fails the run if one is, because a device model with negative thermal noise would lower the sum.

Source: `make noise` at tt at commit b7841d7, input_stage and summing_stage from their extracted layouts and the other blocks from their schematics. The finger sums were read from the run folder's noise_totals files, which were not kept.

## After the shift chains were changed

`make noise` at commit 7b04793 (bypass on the follower sources, 30 uA followers, 16 kohm shift resistors at 1.25 times the current, extracted input and summing stages) reads an output noise of 233.6 uV rms at 0.3 V, 123.5 uV at mid-rail and 215.8 uV at VDD - 0.3 V, against 220.9, 131.9 and 217.0 uV at commit b7841d7. The largest single contributor is a P-type device of the input stage at 0.3 V (66.2 uV), an N-type device of the input stage at VDD - 0.3 V (60.9 uV) and a nulling resistor at mid-rail (36.3 uV). The device-by-device shares above were not worked out again for this circuit.

## Device shares as powers

The shares above were read from ngspice's line for each device, which adds the rms values of the device's noise parts (channel, induced gate, flicker, resistances) linearly. Summed as powers, as measure/noise.py now does, the lift sources carry about half the output noise power at 0.3 V and the drop sinks about half at VDD - 0.3 V, not 90 %, and the summing stage and the pairs leave 134 uV at 0.3 V and 122 uV at VDD - 0.3 V without any shift chain (commit c6bd693, extracted). doc/notes/24-rail-offset-and-noise.md gives the shares at all three levels.

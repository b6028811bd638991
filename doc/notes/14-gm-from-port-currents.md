# Switch-over points from port currents

The input stage and the summing stage will be extracted layouts whose devices are renumbered, so the gm and headroom benches no longer read any device of those cells.

## 1 gm bench

benches/gm.sp now writes only the summed currents of the N-type ports (sum_pa, sum_pb: main N and auxiliary N) and of the P-type ports (sum_na, sum_nb: main P and auxiliary P). measure/gm.py splits them. At mid-rail both auxiliary pairs are off, and near each switch-over the other auxiliary pair is off, so the main N turn-on is read off the N ports and the main P turn-off off the P ports. On the other ports the main pair's share drifts with its tail's drain voltage (main N 61 uA at mid-rail, 65 uA near 2.5 V at tt). That share is a straight line fitted over 0.4 V, starting 0.25 V from the switch-over on the mid-rail side, where the auxiliary pair carries less than 0.1 % of its tail, and extrapolated across the switch-over. Applied to the data of the old bench at tt, which also held each device's current, the auxiliary currents found this way stay within 0.3 uA of the devices' own on their half of the sweep.

The table below compares the figures at tt.

| Figure | Device currents | Port currents | Unit |
|---|---|---|---|
| switch_low_main_v | 0.73343 | 0.73238 | V |
| switch_low_aux_v | 0.7354 | 0.73518 | V |
| switch_low_gap_mv | +1.97 | +2.80 | mV |
| switch_high_main_v | 2.5374 | 2.5374 | V |
| switch_high_aux_v | 2.535 | 2.5349 | V |
| switch_high_gap_mv | -2.36 | -2.46 | mV |

The low gap moves by +0.8 mV, mostly through the main N turn-on. The drain current at the port is larger than the channel current [ids] that the old bench summed, by the drain-to-bulk current [idb] that the model adds at about 2.9 V of V_DS (the junction terms are below 1e-17 A): at vcm 0.8 V, XMNA gave 20.912 uA at its ammeter against 20.798 uA of [ids] and 0.114 uA of [idb]. The port current is the one that the summing stage receives, so the new figure is the better one.

The new bench was also run at the two corners with the largest gaps. The table below sets them against the CI run of commit 47e2b4c, which used device currents.

| Corner | Low gap, devices | Low gap, ports | High gap, devices | High gap, ports | Unit |
|---|---|---|---|---|---|
| ss_hot | -15.5 | -15.9 | +9.4 | +10.3 | mV |
| ff_cold | +18.0 | +20.3 | -13.1 | -13.9 | mV |

The gaps stay inside the 30 mV tolerance of the rows switch_low_gap and switch_high_gap.

## 2 headroom bench

benches/headroom.sp reads each V_DS from the nets of the summing stage and each V_DSsat from a copy of the device of the same size, placed in the bench, whose four terminals follow the real ones through ideal voltage-controlled sources. A test holds the copies' sizes, models and nets to spice/summing_stage.spice. The lowest margin at tt is 22.612 mV (XM10 at 0.2 V) with both benches, and all 20 margins agree to the last printed digit.

Source: schematic, `signoff sim signoff/sample_buffer.toml gm --corner tt` and `signoff sim signoff/sample_buffer.toml headroom --corner tt` before and after the change in the working tree of commits 88a1c75 to 7aa4fbe, the same gm run at ss_hot and ff_cold after it, and an operating point at vcm 0.8 V from a scratch copy of the gm deck that read [ids] and [idb] of XMNA.

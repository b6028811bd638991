# triad-follower

A rail-to-rail unity-gain sample buffer for the column readout of a CMOS image sensor, in IHP SG13G2 sg13_hv MOS at 3.3 V. It drives a 2 pF sampling capacitor with a unity-gain bandwidth above 30 MHz that stays flat while the pixel level walks from one rail to the other. The input stage has four pairs: main N and P pairs, and auxiliary P and N pairs whose gates are shifted up and down by a source follower and an rppd resistor. The resistor current is mirrored from a supply replica branch, so each switch-over tracks supply, threshold and temperature. All four pairs feed a folded-cascode summing stage that drives a class-AB output stage, with Miller compensation through nulling resistors.

## 1 Block diagram

```
              en     ibias
               |       |
        +------v-------v-------------------------------------------+
        | bias_network: reference, enable, P and N supply replicas,|
        |               back-end bias                              |
        +--+--------------+-----------------+------------------+---+
     nbias |pbias   nshift|pshift    psum pcasc ncasc     nab|pab
                     plift|ndrop
           v              v                 v                  v
 inp --+-> input_stage ---------> summing_stage ---------> output_stage --+--> out
 inn --+   main N, main P pairs   sum_pa  folded cascode  gate_p class-AB |
           aux P (shifted up)     sum_pb  floating source gate_n pair     |
           aux N (shifted down)   sum_na  bottom mirror                   |
           four shift chains      sum_nb                                  |
                                           ^       ^                      |
                                    gate_p |       | gate_n               |
                                        compensation: 2 x 1 pF + rppd <---+
```

The follower is made outside the cell by tying inn to out. Ports of the top level, spice/sample_buffer.spice, are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp | input | pixel level, 0.2 V to VDD - 0.2 V |
| inn | input | inverting input, tied to out for the follower |
| out | output | drives the 2 pF sampling capacitor |
| en | input | active high at CMOS levels; low opens every branch and floats out |
| ibias | input | 10 uA reference current, sunk by the cell |

## 2 Results

The table below is build/signoff/sample_buffer/spec/table.md of the CI run of commit 47e2b4c (.ci/run on a clean clone, which runs `signoff run signoff/sample_buffer.toml` at five corners with 40 mismatch samples for the offset; verdict SIGNOFF OPEN, with only the model row open among the rows). The design has not changed since; later commits touch documents and one comment in spice/summing_stage.spice, and add the project's own row stretch_thd to signoff/pending. Every figure comes from the schematic: no block is drawn yet, so nothing is from an extracted layout or from the model. Rows that are missed stand in signoff/pending with their reason; the THD row is a stretch row, which the configuration reports without failing, and its miss stands there under the project's own key stretch_thd.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain bandwidth, lowest over the common-mode sweep, 2 pF load | at least 30 | 38.038 | MHz | ss_hot | 38.038 | 65.886 | met on the schematic |
| Bandwidth flatness over the sweep, (max / min - 1) | at most 30 | 26.698 | % | ff_hot | 22.245 | 26.698 | met on the schematic |
| Phase margin, lowest over the common-mode sweep | at least 55 | 65.597 | deg | ff_cold | 65.597 | 74.976 | met on the schematic |
| Open-loop DC gain, lowest over the common-mode sweep | at least 90 | 91.4 | dB | tt | 91.4 | 91.4 | met on the schematic (stretch) |
| Settling within 1 mV after the rising step | at most 100 | 59.974 | ns | ss_hot | 49.92 | 59.974 | met on the schematic |
| Settling within 1 mV after the falling step | at most 100 | 98.31 | ns | ss_hot | 69.997 | 98.31 | met on the schematic |
| Input offset sigma at mid-rail, before any trim | at most 4 | 1.6832 | mV | tt, sigma of 40 samples | 1.6832 | 1.6832 | met on the schematic |
| Quiescent supply current at 3.3 V and 27 C | at most 1.2 | 1.0736 | mA | tt | 1.0736 | 1.0736 | met on the schematic |
| Follower THD, 2.6 Vpp at 1 MHz | at most -60 | -56.453 | dBc | tt | -56.453 | -56.453 | missed on the schematic (stretch) |
| Sampled-level error of the whole buffer over rail-to-rail pixel levels, 200 ns after each edge | at most 2 | 0.88999 | mV | tt | 0.88999 | 0.88999 | met on the schematic |
| Sampled-level error of the whole buffer over rail-to-rail pixel levels, 200 ns after each edge | at most 5 | 1.3525 | mV | ff_cold | 0.32676 | 1.3525 | met on the schematic |
| Time from supply ramp end or enable edge to output within 1 mV of the input | at most 2 | 0.40972 | us | ss_cold | 0.33963 | 0.40972 | met on the schematic |
| Model 0.1% settling time against the transistors, relative error | at most 15 |  | % |  |  |  | not measured |
| Input gm never falls below half its mid-rail value | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Auxiliary P turn-off against main N turn-on | at least -30, at most 30 | 17.978 | mV | ff_cold | -15.501 | 17.978 | met on the schematic |
| Auxiliary N turn-on against main P turn-off | at least -30, at most 30 | -13.142 | mV | ff_cold | -13.142 | 9.3573 | met on the schematic |
| V_DS - V_DSsat of every summing device at 0.2 V and VDD - 0.2 V | at least 0 | 16.393 | mV | ss_cold | 16.393 | 28.445 | met on the schematic |
| Supply current with en low | at most 1 | 0.030603 | uA | ff_hot | 0.016167 | 0.030603 | met on the schematic |

The last five rows are the project's own: the gm dip flag, the switch-over gaps of the auxiliary pairs (30 mV tolerance) and the saturation margin of the summing stage come from the gm and headroom benches, and the power-down current from the start-up bench. doc/design_review.rst records the review findings and the runs that cover them, and doc/notes/ keeps each design failure met on the way with its cause and fix.

## 3 Set-up

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy, and `signoff`, the sign-off command installed on the machine. Two commands do the rest:

```
make bench     # main function: readout bench at the typical corner
make check     # measurement tests, then signoff run on every configuration
```

`make check` is what CI (.ci/run) calls. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make check` prints. While designing, one bench at one corner runs with `signoff sim signoff/sample_buffer.toml BENCH --corner tt`. `make gm` and `make headroom` run the design benches at tt.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block and the top level |
| benches/ | plain ngspice decks, one a bench |
| measure/ | Python measurements that turn bench data into figures |
| tests/ | tests of the measurements |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review record and design notes |

## 5 References

- M. M. Dezyani, Design and Simulation of a Low-Power Rail-to-Rail Constant-Gm Amplifier (MSc thesis, in Persian), Shahrood University of Technology, 2021, sections 1.2, 2.2, 3.2 and 3.3.
- J. Tahmasebi, Design and Simulation of a Low-Voltage Operational Amplifier with High Bandwidth and High Gain (MSc thesis, in Persian), Shahid Beheshti University, 2010, section 2.2.

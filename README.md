# triad-follower

A rail-to-rail unity-gain sample buffer for the column readout of a CMOS image sensor, in IHP SG13G2 sg13_hv MOS at 3.3 V. It drives a 2 pF sampling capacitor with a unity-gain bandwidth above 30 MHz that stays flat while the pixel level walks from one rail to the other, with an input offset sigma under 3 mV at tt, where it is run at 0.3 V, mid-rail and VDD - 0.3 V. At the fast corners it exceeds 3 mV near 0.3 V (datasheet section 10, extracted). A full-swing pixel step from 0.2 V to VDD - 0.2 V and back, driven from 1 kohm into 2 pF, settles within 1 mV in at most 84.0 ns at the five corners with 10 uA into ibias and in at most 87.5 ns from 8.5 to 11.5 uA (rising at ss_cold, in the sign-off run of sample_buffer at d3196d8 with extracted input and summing stages). The input stage has four pairs: main N and P pairs, and auxiliary P and N pairs whose gates are shifted up and down by a source follower and an rppd resistor. The resistor current is mirrored from a supply replica branch, so each switch-over tracks supply, threshold and temperature, and each shift resistor is bypassed from its follower source, so that the input pin carries no bypass current. All four pairs feed a folded-cascode summing stage that drives a class-AB output stage, with Miller compensation through nulling resistors. A slew boost that conducts only while the output lags its input by more than a threshold pulls both output gates, so the full swing slews at 94 to 247 V/us (20 to 80 % of the edge, same run) without standing current. A real-number SystemVerilog model, fitted at each corner from runs of the same netlist, can stand in for the buffer in a chip simulation. In the signoff run of CI at e0ba7b3 its 1 mV settling lies within 11.5 % of the transistors' on a 1 V step and within 5.4 % on the full swing at every corner, and `make model-speed` at that commit runs a 4 us step 282 times faster than ngspice in Icarus Verilog and 6830 times faster in Verilator.

The datasheet, doc/datasheet.md, gives the pins, operating conditions, electrical characteristics with their sources, typical curves, noise, power-down and enable timing, layout and limitations.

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
           ptop pbot ntop nbot ndeg
           v              v                 v                  v
 inp --+-> input_stage ---------> summing_stage ---------> output_stage --+--> out
 inn --+   main N, main P pairs   sum_pa  folded cascode  gate_p class-AB |
           aux P (shifted up)     sum_pb  floating source gate_n pair     |
           aux N (shifted down)   sum_na  bottom mirror                   |
           four shift chains,     sum_nb                                  |
           replica resistors                                              |
                                           ^       ^                      |
                                    gate_p |       | gate_n               |
                                        compensation: 2 x 1.1 pF + rppd <-+
                                           ^       ^                      |
                                    gate_p |       | gate_n               |
 inp ---------------------------------> slew_boost: sense of inp - out <--+
                                        beyond a threshold, onto both gates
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

The table below is build/signoff/sample_buffer/spec/table.md of the `signoff run signoff/sample_buffer.toml` that CI made on a clean clone of commit e0ba7b3 (five corners, both supply ends of the slow and fast corners for the flatness, both ends of the reference range for the full swing, and 40 mismatch samples for each offset). Its transistor rows repeat those of the run at commit d3196d8 in the project tree exactly, since the circuit has not changed. Every row is met except the output noise at 0.3 V and at VDD - 0.3 V, which signoff/pending lists with three attempts (doc/notes/24-rail-offset-and-noise.md), so the verdict with that list is SIGNOFF OPEN. input_stage and summing_stage are simulated from their extracted layouts (Magic, capacitance only) and the other four blocks from their schematics, which the status column calls "on the schematic" because not every block is drawn. The model rows come from the real-number model (model/sample_buffer.sv), fitted at each corner by benches/model.py from runs of the same netlist in the same run, and every one of them is a figure of the model's own simulation in Icarus Verilog and Verilator, the worse of the two. model_settling, model_settle_rise and model_settle_fall come from its 1 V step, model_swing_error from its full swing against the transistors' full swing run in the same bench, and model_ugb_min from 2 mV steps at every level of its gm table, read as the crossover of the loop gain (doc/notes/31-model-bandwidth.md).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain bandwidth, lowest over the common-mode sweep, 2 pF load | at least 30 | 33.42 | MHz | ss_hot | 33.42 | 57.11 | met on the schematic |
| Bandwidth flatness over the sweep, (max / min - 1) | at most 30 | 27.602 | % | ff_hot | 23.206 | 27.602 | met on the schematic |
| Bandwidth flatness over the sweep, at 3.0 V and at 3.6 V | at most 30 | 27.602 | % | ff_hot vdd=3.6 | 22.102 | 27.602 | met on the schematic |
| Phase margin, lowest over the common-mode sweep | at least 55 | 61.5 | deg | ff_cold | 61.5 | 70.355 | met on the schematic |
| Open-loop DC gain, lowest over the common-mode sweep | at least 90 | 91.732 | dB | tt | 91.732 | 91.732 | met on the schematic (stretch) |
| Settling within 1 mV after the rising step | at most 100 | 40.187 | ns | ss_hot | 25.201 | 40.187 | met on the schematic |
| Settling within 1 mV after the falling step | at most 100 | 41.136 | ns | ss_hot | 26.986 | 41.136 | met on the schematic |
| Input offset sigma at mid-rail, before any trim | at most 4 | 1.4367 | mV | tt, sigma of 40 samples | 1.4367 | 1.4367 | met on the schematic |
| Quiescent supply current at 3.3 V and 27 C | at most 1.2 | 1.1265 | mA | tt | 1.1265 | 1.1265 | met on the schematic |
| Follower THD, 2.6 Vpp at 1 MHz | at most -60 | -68.106 | dBc | tt | -68.106 | -68.106 | met on the schematic (stretch) |
| Sampled-level error of the whole buffer over rail-to-rail pixel levels, 200 ns after each edge | at most 2 | 0.2725 | mV | tt | 0.2725 | 0.2725 | met on the schematic |
| Sampled-level error of the whole buffer over rail-to-rail pixel levels, 200 ns after each edge | at most 5 | 0.37479 | mV | ss_hot | 0.19721 | 0.37479 | met on the schematic |
| Time from supply ramp end or enable edge to output within 1 mV of the input | at most 2 | 1.3701 | us | ss_cold | 1.0262 | 1.3701 | met on the schematic |
| Model 0.1% settling time against the transistors, relative error | at most 15 | 11.512 | % | ff_cold | 1.3786 | 11.512 | met on the schematic |
| Input gm never falls below half its mid-rail value | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Auxiliary P turn-off against main N turn-on | at least -30, at most 30 | 22.39 | mV | ff_cold | -12.791 | 22.39 | met on the schematic |
| Auxiliary N turn-on against main P turn-off | at least -30, at most 30 | -12.972 | mV | ff_cold | -12.972 | 10.45 | met on the schematic |
| V_DS - V_DSsat of every summing device at 0.2 V and VDD - 0.2 V | at least 0 | 15.876 | mV | ss_cold | 15.876 | 28.172 | met on the schematic |
| Phase margin of the four replica loops and the class-AB loop, lowest | at least 45 | 52.156 | deg | ff_cold | 52.156 | 59.954 | met on the schematic |
| Supply current with en low | at most 1 | 0.023887 | uA | ff_hot | 0.012484 | 0.023887 | met on the schematic |
| Settling within 1 mV after a rising 0.2 V to VDD - 0.2 V step, worse of two edges | at most 100 | 83.984 | ns | ss_cold | 51.41 | 83.984 | met on the schematic |
| Settling within 1 mV after a falling VDD - 0.2 V to 0.2 V step, worse of two edges | at most 100 | 75.043 | ns | ss_cold | 45.514 | 75.043 | met on the schematic |
| Rising full-swing settling at the ends of the reference range, 10 uA +/- 15 % | at most 100 | 87.497 | ns | ss_cold ibias=8.5e-06 | 50.987 | 87.497 | met on the schematic |
| Falling full-swing settling at the ends of the reference range, 10 uA +/- 15 % | at most 100 | 78.499 | ns | ss_cold ibias=8.5e-06 | 44.801 | 78.499 | met on the schematic |
| Largest excursion of nbias and pbias on the full-swing edges | at most 10 | 6.8327 | mV | ff_cold | 5.182 | 6.8327 | met on the schematic |
| Input offset sigma at 0.3 V, before any trim | at most 4 | 2.7356 | mV | tt level=0.3, sigma of 40 samples | 2.7356 | 2.7356 | met on the schematic |
| Input offset sigma at VDD - 0.3 V, before any trim | at most 4 | 2.3252 | mV | tt level=3.0, sigma of 40 samples | 2.3252 | 2.3252 | met on the schematic |
| Output noise, 1 kHz to 100 MHz, input at 0.3 V | at most 150 | 235.1 | uV | tt | 235.1 | 235.1 | missed on the schematic |
| Output noise, 1 kHz to 100 MHz, input at mid-rail | at most 150 | 124.17 | uV | tt | 124.17 | 124.17 | met on the schematic |
| Output noise, 1 kHz to 100 MHz, input at VDD - 0.3 V | at most 150 | 196.26 | uV | tt | 196.26 | 196.26 | missed on the schematic |
| Unity-gain bandwidth, lowest over the common-mode table, real-number model | at least 30 | 32.504 | MHz | ss_hot | 32.504 | 54.263 | met on the schematic |
| Settling within 1 mV after the rising step, real-number model | at most 100 | 39.774 | ns | ss_hot | 25.343 | 39.774 | met on the schematic |
| Settling within 1 mV after the falling step, real-number model | at most 100 | 41.703 | ns | ss_hot | 27.323 | 41.703 | met on the schematic |
| Model full-swing 1 mV settling against the transistors, relative error, worse edge | at most 15 | 5.3957 | % | ff_cold | 0.80033 | 5.3957 | met on the schematic |

The last rows are the project's own: the gm dip flag, the switch-over gaps of the auxiliary pairs (30 mV tolerance), the saturation margin of the summing stage, the margin of the internal loops, the power-down current, the full-swing settling at 10 uA and at 8.5 and 11.5 uA into ibias and the kick of the master bias lines (benches/swing.sp, 0.2 V <-> VDD - 0.2 V with 1 ns edges, judged against the buffer's DC output at each level), the offset near both rails (the offset bench at 0.3 V and VDD - 0.3 V, 40 samples each), the output noise at three levels (benches/noise.sp, `.noise`), and the model's lowest bandwidth, 1 V step settling and full-swing agreement, each from its own simulation. doc/design_review.rst records the review findings and the runs that cover them, doc/crossings.md the crossing corners (`make crossings`), and doc/notes/ keeps each design failure met on the way with its cause and fix.

The drawn blocks have their own configurations, each with DRC, LVS, extraction and one row on that block at tt and two extreme corners, listed in the following table from `signoff run` of each configuration at commit 81701c7 (input_stage, follower_n) and 6a1394c (summing_stage).

| Block | Size | DRC | LVS | Wiring (extracted) | Row at tt, ss and ff corners |
|---|---|---|---|---|---|
| input_stage | 287.7 x 80.1 um, 23045 um2 | 0 errors | match | 1607 fF | switch-over gaps -12.8 to 22.4 mV and -13.0 to 10.5 mV (limits +/-30 mV) |
| summing_stage | 54.2 x 141.2 um, 7649 um2 | 0 errors | match | 455 fF | summing headroom 15.9 mV lowest (at least 0) |
| follower_n (one isolated N follower, a test cell) | 905 um2 | 0 errors | match, without the isolbox | 25 fF | V_GS at 15 uA 623.8 to 637.5 mV (550 to 720 mV) |

Each of the three configurations ends in SIGNOFF PASS. The planted faults, each a patch in tests/faults/ that the sign-off applies to a copy of the project, are listed in the following table with the check that catches each of them (doc/notes/18-circuit-faults.md).

| Fault | Slip | Caught by |
|---|---|---|
| p_shift_return_doubled (input_stage) | the two P-side shift return sources drawn at the N-side width, in schematic and layout | row switch_low_gap |
| reference_diode_doubled (sample_buffer) | the bias reference diode drawn at twice its width, so every bias current halves | row model_ugb_min, the model's lowest bandwidth simulated on the model, whose parameters the model bench fits from the patched netlist |
| miller_capacitors_doubled (sample_buffer) | each Miller capacitor drawn at the 2.2 pF of both together | row swing_rise, the rising full swing |
| mirror_tie_left_out (summing_stage) | a substrate tie strip of the bottom mirror left out of the layout | the project's rule check, layout/rules.py, which also runs on every drawn block in `make check` |

![input_stage](doc/img/input_stage.png)

![summing_stage](doc/img/summing_stage.png)

The pictures are generated by layout/plot.py (`make layout-png`) from the GDS that `make layout` writes. The N followers sit in isolboxes that the sign-off LVS cannot match, so the isolbox is left out of both netlists (signoff/pending, row isolbox_netlist), and Magic's extraction carries no n-well capacitance (row well_capacitance).

## 3 Set-up

The project needs ngspice 45, KLayout, Icarus Verilog and Verilator (5, for `--binary --timing`) for the model, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy, the klayout module and, for the curves, matplotlib, and `signoff`, the sign-off command installed on the machine. Two commands do the rest:

```
make bench     # main function: readout bench at the typical corner
make check     # tests, layouts and their own rule check, then signoff run on every configuration
```

CI (.ci/run) runs `make bench` and then `make check`. On a clean clone of commit e0ba7b3 with an empty HOME, alone on the machine, it passed its 352 tests and took 28 min on 8 cores and 177 min of CPU (`/usr/bin/time`: 10362 s user, 245 s system), close to the 3 hours that a later machine with 2 cores would allow. Its sign-off run is the one of section 2, with SIGNOFF OPEN for sample_buffer and SIGNOFF PASS for the three drawn-block configurations. The sample_buffer rows took 972 s and its two faults 556 s of that run. A second clean-clone run at commit 3804690 passed its 355 tests in 27 min and 173 min of CPU (10125 s user, 239 s system) and repeated the table of section 2 exactly; the fault reference_diode_doubled reruns the whole model bench at every corner, because the model needs every fitted table to run. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make check` prints. While designing, one bench at one corner runs with `signoff sim signoff/sample_buffer.toml BENCH --corner tt`. `make gm` and `make headroom` run the design benches at tt, and `make supply-blocks` gives the supply current of each block; `make crossings` and `make records` run the crossing corners and the offset records once, outside sign-off, and `make sensitivity` lists every device's share of the offset at three input levels. `make model` runs the model's step testbench in both simulators with the committed tt parameters, and `make model-speed` times that step in ngspice on the transistors, in Icarus Verilog and in Verilator (doc/notes/30-model-speed.md). `make noise` and `make ibias` run the noise benches (with every device's share of the noise) and the bias-current sweep at tt, also outside sign-off, and `make plots RUN=build/signoff RUN_NAME="..."` draws the datasheet curves from the run folders of one run.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block and the top level |
| benches/ | plain ngspice decks, one a bench, and the command benches of the internal loops and the model |
| model/ | real-number SystemVerilog model, its step testbench and the committed tt parameters |
| measure/ | Python measurements that turn bench data into figures |
| tests/ | tests of the measurements and the rule check, cases and planted faults |
| layout/ | one KLayout PCell script a drawn block, the own rule check (rules.py) and the picture script |
| signoff/ | configurations, locked limits and the pending list |
| crossings/, records/ | configurations and scripts of design runs outside sign-off |
| doc/ | datasheet and its curve script, design review record, crossing and bias-current tables, design notes, layout pictures and curves |

## 5 References

- M. M. Dezyani, Design and Simulation of a Low-Power Rail-to-Rail Constant-Gm Amplifier (MSc thesis, in Persian), Shahrood University of Technology, 2021, sections 1.2, 2.2, 3.2 and 3.3.
- J. Tahmasebi, Design and Simulation of a Low-Voltage Operational Amplifier with High Bandwidth and High Gain (MSc thesis, in Persian), Shahid Beheshti University, 2010, section 2.2.

# sample_buffer: rail-to-rail unity-gain sample buffer

## 1 Description and block diagram

sample_buffer is a rail-to-rail unity-gain buffer for the column readout of a CMOS image sensor, in IHP SG13G2 sg13_hv MOS at 3.3 V. It drives a 2 pF sampling capacitor with a unity-gain bandwidth of at least 33 MHz at the five corners of the specification, which stays within 25 % of its lowest value while the pixel level walks from 0.2 V to VDD - 0.2 V, and it settles a full-swing pixel step within 1 mV in less than 100 ns.

The input stage has four pairs. The main N and P pairs see the input directly. The auxiliary P pair has its gates shifted up and the auxiliary N pair has its gates shifted down, each by a source follower and a 16 kohm rppd resistor, so each auxiliary pair takes over from the main pair of its own type as that pair runs out of headroom near a rail. The resistor current is mirrored from a supply replica branch built of copies of each pair on a copy of its tail, so the switch-over points track supply, threshold and temperature. Each shift resistor is bypassed by a MIM capacitor from its follower source, so a chain that clips at a rail keeps its shift and the input pin carries no bypass current. All four pairs feed a folded-cascode summing stage, which drives a class-AB output stage. Miller compensation runs from out to both output gates through 1.1 pF capacitors and 2.0 kohm rppd nulling resistors.

The block diagram below shows the five blocks and the lines between them.

```
              en     ibias
               |       |
        +------v-------v-------------------------------------------+
        | bias_network: reference, enable, P and N supply replicas,|
        |               back-end bias                              |
        +--+--------------+-----------------+------------------+---+
     nbias |pbias   nshift|pshift    psum pcasc ncasc     nab|pab
                     plift|ndrop
           ptop pbot ntop nbot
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
```

The follower is formed outside the cell by tying inn to out.

## 2 Pins

The ports of spice/sample_buffer.spice are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground, also the substrate and the body of every rppd resistor |
| inp | input | pixel level, 0.2 V to VDD - 0.2 V |
| inn | input | inverting input, tied to out for the follower |
| out | output | drives the 2 pF sampling capacitor, floats while en is low |
| en | input | enable, active high at CMOS levels |
| ibias | input | reference current, 10 uA nominal, sunk by the cell (diode-connected NMOS to vss) |

## 3 Operating conditions

Every row of section 4 holds over the conditions in the following table.

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| Input level inp | 0.2 | | VDD - 0.2 | V |
| Load on out | | 2 | | pF |
| Source resistance at inp (benches) | | 1 | | kohm |
| Reference current into ibias (range at tt, below) | 8.5 | 10 | 10 | uA |

The five corners of the specification combine process, supply, temperature and passives as listed in the following table.

| Corner | Process | Supply (V) | Temperature (C) | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| ss_cold | ss | 3.0 | -20 | wcs |
| ss_hot | ss | 3.0 | 85 | wcs |
| ff_cold | ff | 3.6 | -20 | bcs |
| ff_hot | ff | 3.6 | 85 | bcs |

The flatness row is also judged at 3.0 V and at 3.6 V at each slow and fast corner. Six further crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings` at commit 7b04793, extracted), where every row holds except the falling swing at ss, -20 C, 3.6 V and at ff, -20 C, 3.6 V, both with wcs passives (106.4 and 102.5 ns against 100 ns, section 10).

The reference current is a bench source of 10 uA at every corner of the specification. `make ibias` runs the row benches at tt with 7, 8.5, 10, 11.5 and 13 uA (records/ibias.toml, 40 mismatch samples at each current for the offset), and records/ibias_table.py writes the results into doc/ibias.md. In that run (commit 7b04793, extracted) every row that gates holds from 8.5 uA to 10 uA. The rows that limit the range are listed in the following table.

| Row | Limit | 7 uA | 8.5 uA | 10 uA | 11.5 uA | Unit |
|---|---|---|---|---|---|---|
| swing_fall | at most 100 | 108.4 (missed) | 96.36 | 87.72 | 81.17 | ns |
| supply_current | at most 1.2 | 0.9238 | 1.019 | 1.122 | 1.227 (missed) | mA |
| swing_rise | at most 100 | 94.23 | 85.21 | 78.53 | 73.38 | ns |
| startup | at most 2 | 1.564 | 1.341 | 1.181 | 1.06 | us |
| ugb_min | at least 30 | 34.92 | 39.86 | 44.73 | 49.59 | MHz |

Above 10 uA only the supply current leaves its limit, which the specification sets at the nominal reference, and every other row that gates holds up to 13 uA. Below 8.5 uA the full-swing settling is the first row to miss, because every bias current and so the slew and the shift currents fall with the reference. The other corners were run at 10 uA only, and at ss_cold and ss_hot the full-swing settling and the bandwidth are already the worst of the five corners at that current.

## 4 Electrical characteristics

The figures come from the run folders of `signoff run signoff/sample_buffer.toml` at commit 6e3b880 in the project tree (40 mismatch samples for the offset), whose spec table .ci/run repeats on a clean clone. In that run input_stage and summing_stage are simulated from their extracted layouts (Magic, wiring capacitance only) and bias_network, output_stage and compensation from their schematics, which the tag "extracted" stands for below. The sign-off tool reports these rows as "on the schematic" because not every block is drawn. The tag "extracted (block)" marks a row of a drawn block's own configuration, in which that block alone is extracted, and "model" marks a figure of the real-number model, fitted at the same corner in the same run. Minimum and maximum are taken over the five corners, with the corner in parentheses, and typical is the figure at tt.

The rows of the specification (signoff/sample_buffer.limits.toml) are listed in the following table.

| Row | Parameter | Limit | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|---|---|
| ugb_min | Unity-gain bandwidth, lowest over the common-mode sweep, 2 pF load | at least 30 | 33.91 (ss_hot) | 44.73 | 57.94 (ff_cold) | MHz | extracted |
| ugb_flatness | Bandwidth flatness over the sweep, (max / min - 1) | at most 30 | 19.98 (ss_cold) | 21.42 | 24.63 (ff_hot) | % | extracted |
| ugb_flatness_supplies | Bandwidth flatness at 3.0 V and at 3.6 V, slow and fast corners | at most 30 | 19.30 (ff_cold, 3.0 V) | | 24.63 (ff_hot, 3.6 V) | % | extracted |
| phase_margin | Phase margin, lowest over the common-mode sweep | at least 55 | 62.48 (ff_cold) | 67.87 | 71.07 (ss_cold) | deg | extracted |
| dc_gain | Open-loop DC gain, lowest over the sweep (stretch, tt only) | at least 90 | | 91.70 | | dB | extracted |
| settle_rise | Settling within 1 mV after the rising 1 V step | at most 100 | 25.31 (ff_cold) | 33.06 | 39.37 (ss_hot) | ns | extracted |
| settle_fall | Settling within 1 mV after the falling 1 V step | at most 100 | 28.25 (ff_hot) | 34.13 | 40.31 (ss_hot) | ns | extracted |
| offset_sigma | Input offset sigma at mid-rail, before any trim, 40 samples at tt | at most 4 | | 1.788 | | mV | extracted |
| supply_current | Quiescent supply current at 3.3 V and 27 C (tt only) | at most 1.2 | | 1.122 | | mA | extracted |
| thd | Follower THD, 2.6 Vpp at 1 MHz (stretch, tt only) | at most -60 | | -70.97 | | dBc | extracted |
| readout_typical | Sampled-level error over rail-to-rail pixel levels, 200 ns after each edge (tt only) | at most 2 | | 0.2760 | | mV | extracted |
| readout | Sampled-level error over rail-to-rail pixel levels, 200 ns after each edge | at most 5 | 0.1969 (ff_cold) | 0.2760 | 0.3770 (ss_hot) | mV | extracted |
| startup | Time from supply ramp end or enable edge to output within 1 mV of the input | at most 2 | 1.037 (ff_cold) | 1.181 | 1.377 (ss_cold) | us | extracted |
| model_settling | Model 0.1 % settling time against the transistors, relative error | at most 15 | 0.535 (ss_hot) | 9.704 | 11.55 (ff_cold) | % | model against extracted |

The project's own rows (signoff/sample_buffer.toml and the configurations of the drawn blocks) are listed in the following table.

| Row | Parameter | Limit | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|---|---|
| gm_dip | Input gm never falls below half its mid-rail value (flag) | at most 0 | 0 | 0 | 0 | | extracted |
| switch_low_gap | Auxiliary P turn-off against main N turn-on | -30 to 30 | -13.56 (ss_hot) | 4.807 | 21.98 (ff_cold) | mV | extracted |
| switch_high_gap | Auxiliary N turn-on against main P turn-off | -30 to 30 | -12.30 (ff_cold) | -0.8862 | 11.85 (ss_hot) | mV | extracted |
| summing_headroom | V_DS - V_DSsat of every summing device at 0.2 V and VDD - 0.2 V | at least 0 | 16.39 (ss_cold) | 22.61 | 28.43 (ff_hot) | mV | extracted |
| internal_loops | Phase margin of the four replica loops and the class-AB loop, lowest | at least 45 | 47.74 (ff_cold) | 49.94 | 57.78 (ff_hot) | deg | extracted |
| power_down | Supply current with en low (vdd pin, section 7) | at most 1 | 0.01069 (ff_cold) | 0.01174 | 0.02069 (ff_hot) | uA | extracted |
| swing_rise | Settling within 1 mV after a rising 0.2 V to VDD - 0.2 V step, worse of two edges | at most 100 | 62.93 (ff_hot) | 78.53 | 88.65 (ss_cold) | ns | extracted |
| swing_fall | Settling within 1 mV after a falling VDD - 0.2 V to 0.2 V step, worse of two edges | at most 100 | 75.19 (ff_hot) | 87.72 | 95.94 (ss_cold) | ns | extracted |
| bias_kick | Largest excursion of nbias and pbias on the full-swing edges | at most 10 | 5.141 (ss_hot) | 5.781 | 6.502 (ff_cold) | mV | extracted |
| model_ugb_min | Unity-gain bandwidth, lowest over the common-mode table, real-number model | at least 30 | 35.04 (ss_hot) | 47.17 | 62.39 (ff_cold) | MHz | model |
| model_settle_rise | Settling within 1 mV after the rising 1 V step, real-number model | at most 100 | 25.00 (ff_cold) | 29.85 | 39.16 (ss_hot) | ns | model |
| model_settle_fall | Settling within 1 mV after the falling 1 V step, real-number model | at most 100 | 26.67 (ff_cold) | 31.96 | 40.43 (ss_hot) | ns | model |
| follower_vgs | Isolated N follower V_GS at 15 uA, input at mid-rail (follower_n, at tt, ss_hot and ff_cold) | 550 to 720 | 623.8 (ff_cold) | 637.5 | 637.5 (tt) | mV | extracted (block) |

The drawn blocks' own configurations repeat three rows at tt and two extreme corners with only that block extracted. signoff/input_stage.toml gives the same switch-over gaps as the buffer run at tt, ss_hot and ff_cold, and signoff/summing_stage.toml gives a summing headroom of 22.22 mV at tt, 15.88 mV at ss_cold and 28.17 mV at ff_hot (commit f51139b, section 9).

The full swing is the step that a pixel level makes from one rail to the other. It slews for about 45 ns at 3.0 V and its last millivolts are set by the settling of the inn-side shift chain (doc/notes/22-full-swing-settling.md). The rising edge kicks nbias and the falling edge pbias, each through the tail drains, and the decoupling capacitors of the bias network hold both lines within 6.5 mV (doc/notes/23-bias-line-kick.md).

Further figures of the same run (extracted) are listed in the following table. They have no row of their own.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Highest unity-gain bandwidth over the sweep | 41.01 (ss_hot) | 54.31 | 70.51 (ff_cold) | MHz |
| Open-loop DC gain, lowest over the sweep | 85.85 (ss_hot) | 91.70 | 98.67 (ff_cold) | dB |
| Input gm at mid-rail | 0.6035 (ss_hot) | 0.7099 | 0.8202 (ff_cold) | mS |
| Input gm flatness over the sweep, (max / min - 1) | 10.75 (ff_cold) | 15.74 | 24.72 (ff_hot) | % |
| Second and third harmonic, 2.6 Vpp at 1 MHz (tt) | | -76.2 and -79.9 | | dBc |

## 5 Typical curves

The curves below are drawn by doc/plots.py (`make plots RUN=... RUN_NAME=...`) from the run folders of `signoff run signoff/sample_buffer.toml` at commit 6e3b880 (section 4), with input_stage and summing_stage extracted and the other blocks from their schematics. Each title names the run and the source of its figures.

Unity-gain bandwidth and phase margin against common mode at each corner (loop bench, double injection at the break between out and inn):

![Bandwidth and phase margin against common mode](img/loop_vcm.png)

Input-stage gm against common mode at tt. The gm bench reads the currents at the summing ports only, because the extracted input stage renumbers its devices, so each gm curve is the sum of the main and auxiliary pair of one type. The lower panel splits each port current into its two pairs (measure/gm.py), which shows which pair carries the gm.

![Input-stage gm and pair currents against common mode](img/gm_vcm.png)

Rising and falling step at tt, 1 V to 2 V and back, with the error to the final value against the 1 mV band. The model's step from the same run (model bench at tt, Icarus Verilog and Verilator) is drawn over the transistor step:

![Follower step response](img/step.png)

Column readout walk at tt over twelve pixel levels from rail to rail, with the error sampled 200 ns after each edge:

![Column readout walk](img/readout.png)

Full-swing steps at every corner, 0.2 V <-> VDD - 0.2 V with 1 ns edges, the error to the final value against the 1 mV band (upper panels), and the kick of nbias on the rising edge and of pbias on the falling edge against the 10 mV of the bias_kick row (lower panels):

![Full-swing settling and bias kick](img/swing.png)

Input offset at mid-rail of the 40 fixed-seed mismatch samples at tt:

![Offset histogram](img/offset.png)

The drawn input stage and summing stage are shown below (layout/plot.py, `make layout-png`).

![input_stage layout](img/input_stage.png)

![summing_stage layout](img/summing_stage.png)

## 6 Noise

The noise figures come from `.noise` in benches/noise.sp, run by `make noise` at tt (records/noise.toml) at commit 7b04793 with input_stage and summing_stage extracted and the other blocks from their schematics. The buffer is connected as a follower with the 2 pF load, and the bench's own resistors are noiseless, so only the buffer's devices count. The input-referred density is the output density divided by the gain from the input source to out. The integrals run from 1 kHz to 100 MHz. Above the follower's bandwidth the input-referred density grows as the gain falls, so the output integral is the figure that reaches the sampling capacitor.

The figures at the three input levels are listed in the following table.

| Input level | Input density at 1 kHz (nV/rtHz) | Input density at 1 MHz (nV/rtHz) | Input noise, 1 kHz to 100 MHz (uV rms) | Output noise, 1 kHz to 100 MHz (uV rms) |
|---|---|---|---|---|
| 0.3 V | 399.5 | 40.16 | 258.5 | 233.6 |
| 1.65 V (mid-rail) | 158.1 | 12.85 | 139.8 | 123.5 |
| 3.0 V (VDD - 0.3 V) | 586.4 | 41.66 | 230.2 | 215.8 |

Near each rail the noise is set by the shift chains of the auxiliary pair that is on (doc/notes/19). The lift sources of the P-side gates (at 0.3 V) and the drop sinks of the N-side gates (at 3.0 V) drive their noise current into the 16 kohm shift resistors, which puts it on the auxiliary gates; the largest single contributor carries 66.2 uV of the 233.6 uV at 0.3 V and 60.9 uV of the 215.8 uV at 3.0 V. At mid-rail a nulling resistor of the compensation is the largest single contributor (36.3 uV of 123.5 uV). doc/notes/19-noise.md gives the shares device by device for the circuit of commit b7841d7, before the shift chains were changed.

The kit's poly resistors were checked first, because the rppd shift and nulling resistors are r3_cmc devices whose noise comes from OSDI. A lone rppd, rhigh and rsil each make exactly sqrt(4kTR) from 1 kHz to 100 MHz (ratio 1.000 for all three, benches/resistor_noise.sp). `make noise` holds each ratio between 0.95 and 1.05, and measure/noise.py fails the noise run if any device's share is negative or undefined.

## 7 Power-down and enable timing

With en low every bias, replica and level-shift branch is open, gate_p is pulled to vdd and gate_n to vss, and out floats on the load. The start-up bench (benches/startup.sp) ramps the supply in 1 us, disables the buffer and enables it three times: once with the output near the input at mid-rail, and twice with the load held at the far end of the next input level while disabled (0.2 V input from VDD - 0.2 V, and the reverse). The time counts from the end of the supply ramp or from the enable edge until the output stays within 1 mV of the input.

The figures at the five corners are listed in the following table (signoff run of commit 6e3b880, extracted).

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply current with en low | 0.01069 (ff_cold) | 0.01174 | 0.02069 (ff_hot) | uA |
| Output level held on the load with en low | 1.470 (ss_hot) | 1.620 | 1.772 (ff_cold) | V |
| Settled after the supply ramp ends (en high) | 0.0368 (ff_hot) | 0.2074 | 0.4406 (ss_cold) | us |
| Enable to settled, output near the input | 0.9683 (ff_hot) | 1.143 | 1.335 (ss_cold) | us |
| Enable to settled, output held at the far level (slower of the two edges) | 1.037 (ff_cold) | 1.181 | 1.377 (ss_cold) | us |

Most of the enable time is spent charging the 6 pF and 8 pF decoupling capacitors of nbias and pbias from the reference current (doc/notes/23-bias-line-kick.md). A figure of 0 means that the output was already within 1 mV when the ramp ended. The enable time of the startup row is the slowest of the three edges.

The supply current with en low counts the vdd pin only. While disabled, XRDV keeps sinking the 10 uA of the reference into ibias to vss, so the source that drives ibias keeps its operating point while the cell is disabled. That source is therefore not counted in the power-down figure, and a source that must stop drawing current in power-down has to be switched off outside the cell.

## 8 Model

model/sample_buffer.sv is a real-number SystemVerilog model of the buffer in unity-gain feedback, driven through the source resistance of the benches and loaded by its 2 pF. It reads its parameters at time 0 from the file named by the plusarg `+params=FILE`, one file a corner, and stops with `$fatal` on a missing, unreadable or garbled parameter. Its equations and fit are given in doc/notes/17-model.md. The ports are listed in the following table.

| Port | Type | Function |
|---|---|---|
| vdd | input real | supply, V |
| inp | input real | open-circuit voltage of the driving source, V |
| en | input logic | the state advances only while en is 1; otherwise out holds its last value |
| out | output real | follower output, V |

The model is instantiated as `sample_buffer dut (.vdd(vdd), .inp(vsrc), .en(en), .out(out));`, as model/tb_sample_buffer.sv does. `make model` builds and runs that testbench with the committed tt parameters (model/params/tt.txt, written by `make model-params` from the tt model run folder of the signoff run of commit 6e3b880) in both simulators:

```
iverilog -g2012 -o tb.vvp model/sample_buffer.sv model/tb_sample_buffer.sv
vvp -n tb.vvp +params=model/params/tt.txt
verilator --binary --timing --top-module tb_sample_buffer -Mdir obj model/sample_buffer.sv model/tb_sample_buffer.sv
obj/Vtb_sample_buffer +params=model/params/tt.txt
```

The command bench benches/model.py (bench model of signoff/sample_buffer.toml) fits the parameters at each corner from block and buffer runs of that corner (gm sweep with the chain responses, open-loop gain at seven common modes, the input admittance over differential input, a large step, a slow rail-to-rail drive with the tail currents, and the steps of the shift chains), writes the parameter file into its run folder, runs the model in both simulators and compares the 0.1 % settling with the transistor step of benches/step.sp, which feeds no parameter. The main scalar parameters of the signoff run of commit 6e3b880 are listed in the following table; the gm, chain, tail, input-capacitance and pole-pair tables are in each run folder's model_params.txt.

| Corner | Miller C (pF) | DC gain | Pole pair (MHz) | Pole-pair Q | Tail C (fF) | Fold limit (uA) | Offset (uV) |
|---|---|---|---|---|---|---|---|
| tt | 2.381 | 273700 | 140 to 162 | 0.76 to 1.26 | 151 | 133 | -69 |
| ss_cold | 2.612 | 307600 | 138 to 146 | 1.10 to 1.62 | 80 | 135 | -62 |
| ss_hot | 2.606 | 173100 | 121 to 143 | 0.73 to 1.29 | 128 | 135 | -101 |
| ff_cold | 2.148 | 628200 | 160 to 177 | 0.80 to 1.18 | 206 | 135 | -32 |
| ff_hot | 2.153 | 206100 | 129 to 166 | 0.56 to 0.93 | 221 | 140 | -50 |

The model's agreement with the transistors in the same run is listed in the following table. Icarus Verilog and Verilator agree to the printed digit.

| Corner | Transistor rise / fall (ns) | Model rise / fall (ns) | Settling error (%) | Lowest UGB, model (MHz) | Lowest UGB, transistors (MHz) |
|---|---|---|---|---|---|
| tt | 33.06 / 34.13 | 29.85 / 31.96 | 9.70 (rise) | 47.17 | 44.73 |
| ss_cold | 36.72 / 37.41 | 35.91 / 37.19 | 2.19 (rise) | 46.82 | 47.42 |
| ss_hot | 39.37 / 40.31 | 39.16 / 40.43 | 0.53 (rise) | 35.04 | 33.91 |
| ff_cold | 25.31 / 30.16 | 25.00 / 26.67 | 11.55 (fall) | 62.39 | 57.94 |
| ff_hot | 28.20 / 28.25 | 28.18 / 29.64 | 4.93 (fall) | 38.85 | 41.68 |

The agreement is worst at ff_cold, on the falling edge, where the transistor output rings through a lobe just over the 1 mV band that the model's pole pair reproduces smaller. The model is judged on the 1 V step only. On a full swing it leaves out the slow settling of the inn-side shift chain that sets the transistors' last millivolts, so it settles faster than the transistors there (doc/design_review.rst, finding E2). The bench takes about 450 s a corner in that run, with seven corners of other benches beside it.

## 9 Layout

Two of the five blocks are drawn as KLayout PCell scripts (layout/), and the other three stay schematic. The blocks are listed in the following table. Size, DRC and LVS come from `signoff run` of each block's configuration at commit 6e3b880, the wiring of input_stage from its run at commit 25a4e80 (same layout), and the wiring of follower_n from the CI run of 94f700b, since when its layout has not changed. The summing_stage row comes from its run at commit f51139b, which redrew the bottom cascodes.

| Block | State | Size | DRC | LVS | Extracted wiring |
|---|---|---|---|---|---|
| input_stage | drawn | 229.5 x 77.1 um, 17694 um2 | 0 errors | match | 1170 fF |
| summing_stage | drawn | 54.2 x 140.2 um, 7594 um2 | 0 errors | match | 448 fF |
| bias_network | schematic | | | | |
| output_stage | schematic | | | | |
| compensation | schematic | | | | |
| follower_n (one isolated N follower, a test cell) | drawn | 827 um2 | 0 errors | match, without the isolbox | 26 fF |

In input_stage each pair is drawn as dummy, A, B, B, A, dummy with half the fingers in each half, common-centroid above its tail. The columns run, from left to right, P-side shift chains, main N under auxiliary P, the resistor array, auxiliary N under main P, and the N-side shift chains, so each gate and follower net runs from its chain over its pair to the resistor array and no further. The resistor array holds the four shift resistors and the two strips of each replica in one row (dummy, XPRR1, XRPA, XRPB, XPRR2, XNRR1, XRNB, XRNA, XNRR2, dummy), so each replica shares its centroid with its two shift resistors. The trunks of the routing band run in mirrored order, the a nets below the middle and the b nets above it, so each twin sees the same neighbours and is drawn to the same length. The bias and replica lines lie beyond a vss shield at the bottom of the band and a vdd shield at its top, away from the inputs. The bypass capacitors lie over their chains, and the N followers sit in isolboxes on vdd.

In summing_stage the top current sources are drawn in four rows, common-centroid in both axes with dummies at both ends, and the bottom mirror as two rows (B A over A B) with dummies at both ends. The cascodes are interdigitated in 2-finger segments in one row each, common-centroid, the top pair as ABBAABBAABBA without dummies and the bottom pair as ABBAABBA with a vss dummy at each end. Each drawn block also passes the project's own rule check (layout/rules.py), which catches the planted fault of summing_stage (a substrate tie strip left out).

## 10 Limitations

Every open row of signoff/pending is listed in the following table with its best figure so far and its reason.

| Pending row | Best figure | Source and run | Reason |
|---|---|---|---|
| isolbox_netlist | follower_n matches in LVS without the isolbox, V_GS 623.8 to 637.5 mV | extracted (block), signoff run of 6e3b880 | signoff's LVS and Magic's extraction cannot handle the isolbox, so it is left out of both netlists and its junction capacitance is not simulated |
| well_capacitance | with the n-well capacitance estimated from the drawn wells, flatness at ff_hot and 3.6 V 27.3 % against 26.7 % and falling swing at ss_cold 91.9 ns against 91.6 ns | schematic, scratch copies of the loop and swing benches (doc/notes/22, section 3) | Magic's SG13G2 extraction gives no n-well to substrate capacitance |
| crossing_swing_fall | falling swing 106.4 ns at ss, -20 C, 3.6 V and 102.5 ns at ff, -20 C, 3.6 V, both with wcs passives, against 100 ns | extracted, `make crossings` at 7b04793 | the slew of the 3.2 V step and the chain time constant with wcs passives add up; three attempts are recorded in doc/notes/22, section 4 |

The full-swing settling stays above its 85 ns design aim at the slow corners (88.6 ns rising and 95.9 ns falling at ss_cold), below its 100 ns limit. The model is fitted and judged on the 1 V step and settles faster than the transistors after a full swing.

The offset is specified at mid-rail only. Near the rails the auxiliary pair and its shift chains take the place of a main pair, and `make records` at commit 7b04793 (schematic, 40 samples at tt) read an offset sigma of 3.89 mV at 0.3 V and 7.83 mV at VDD - 0.3 V (one sample at 26.5 mV), against 1.79 mV at mid-rail in section 4. The output noise near the rails is 1.7 to 1.9 times the mid-rail figure (section 6). Both come from the shift-chain sources and are the next step of the design.

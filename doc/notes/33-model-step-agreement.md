# Model 1 V step agreement

The row model_settling compares the model's 1 mV settling on the 1 V step (1.0 V <-> 2.0 V) with the transistors' and takes the larger magnitude of the rise and fall errors (doc/notes/17-model.md). The design aim is 5 % at every corner. At commit 9702dfb the model read 8.49 % at tt, 11.38 % at ff_cold and 13.62 % at ff_hot, settling early at tt and ff_cold and late at ff_hot. The turn-on charge of the slew boost is now a table over the drive, which brings ff_hot to 8.12 % and leaves the other corners within 0.13 points of where they were.

## 1 Step waveforms at commit 9702dfb

The following table compares the step records of the five model bench runs at commit 9702dfb (/tmp/s16/int_C/spec/model/C, transistor_step.dat against model_step_verilator.dat). Times are measured from the start of the source edge. The ramp is the mean slope from 30 % to 70 % of the step, and the tail is the time from the 50 % point to the last exit from the 1 mV band.

| Corner | Edge | 50 % point, transistor / model (ns) | Ramp, transistor / model (V/us) | Tail, transistor / model (ns) |
|---|---|---|---|---|
| tt | rise | 9.54 / 9.59 | 44.4 / 45.2 | 23.0 / 19.6 |
| tt | fall | 8.64 / 11.10 | 50.0 / 46.1 | 25.5 / 20.4 |
| ss_cold | rise | 9.72 / 10.89 | 40.0 / 43.1 | 24.5 / 24.9 |
| ss_cold | fall | 9.33 / 11.37 | 44.4 / 45.1 | 27.5 / 24.7 |
| ss_hot | rise | 10.60 / 11.51 | 42.1 / 39.0 | 29.5 / 28.1 |
| ss_hot | fall | 10.16 / 12.87 | 44.4 / 40.6 | 29.5 / 27.7 |
| ff_cold | rise | 7.95 / 8.21 | 53.6 / 49.9 | 16.5 / 16.6 |
| ff_cold | fall | 7.81 / 9.48 | 61.5 / 52.9 | 22.0 / 17.3 |
| ff_hot | rise | 6.63 / 9.10 | 63.6 / 49.1 | 19.0 / 19.0 |
| ff_hot | fall | 7.29 / 10.58 | 61.5 / 51.3 | 19.0 / 19.3 |

Two errors of opposite sign meet in the settling figure. The model's falling ramp is slower than the transistors' at every corner but ss_cold, and its 50 % point comes 1.7 to 3.3 ns late on the fall. After the slew the transistors take 3.4 to 5.1 ns longer than the model to reach the 1 mV band on the tt edges and the ff_cold fall, where a slow tail of 1 to 2 mV remains (at tt 1.27 mV 31 ns after the rising edge against 0.69 mV in the model, and 1.70 mV against 1.41 mV 31 ns after the fall). At tt and ff_cold the tail outweighs the slow ramp, so the model settles early. At ff_hot the tails agree and the slow ramp decides, so the model settles late.

At ff_hot the slew boost turns on at a drive of 0.6 V, and the transistors' output gains about 190 mV from 3 ns to 5 ns after the edge against 130 mV in the model. The model took no boost at all on the 1 V step at tt, ff_cold and ff_hot, since with its turn-on charge multiplied by ten it settled in the same times there (28.69 / 30.66 ns at ff_hot), and with it multiplied by 0.3 in 26.89 / 28.20 ns (+1.6 / +4.5 %). These two runs were diagnostics on the fitted parameter file and were not kept.

## 2 Turn-on charge over the drive

The single turn-on charge q_b of doc/notes/29-model-boost.md section 5 was the mean of two steps of the boost alone to 0.75 times the large step, about 1.7 to 1.95 V of drive. The charge grows with the drive. The following table gives the charge of each step of the boost alone, time to 10 % of the final current times that current, from scratch copies of deck boost.sp of the runs at commit 9702dfb.

| Corner | Drive (V) | Charge rising / falling (fC) | Final current rising / falling (uA) |
|---|---|---|---|
| tt | 0.8 | 239 / 311 | 35.7 / -23.5 |
| tt | 1.0 | 396 / 485 | 155.0 / -124.0 |
| tt | 1.725 | 589 / 658 | 757.6 / -590.8 |
| ff_hot | 0.8 | 351 / 414 | 104.1 / -92.0 |
| ff_hot | 1.0 | 456 / 500 | 248.6 / -206.2 |
| ff_hot | 1.95 | 667 / 695 | 1109.6 / -864.9 |

The 1 V step drives the boost with up to about 1 V, where the charge is 22 to 36 % below the mean of the large steps. The boost deck of benches/model.py now steps the drive from balance to 0.3, 0.4, 0.5 and 0.75 times the large step (VDD - 1 V) each way, 60 ns a step, and measure/model_fit.py (boost_charge) gives one row of drive and charge for every step on which the boost turns on. Steps below the threshold of the boost give no row (at ss_cold 0.6 V and 0.8 V). The model holds the boost off until the table current integrated since the boost last sat at rest reaches the charge of the table at the present drive, interpolated and held at its ends:

    I_b,model = I_b(v_in - out)   once   integral of |I_b(v_in - out)| dt >= q_b(v_in - out),   else 0

The model stops with `$fatal` if the charge table does not span balance or holds a charge that is not positive. The scalar boost_charge is gone from the parameter file.

## 3 Attempts

Attempt 1 is a refit of copies of the five run folders of commit 9702dfb, with the boost deck run again in ngspice on their netlists and the model in Verilator only. Attempt 2 is the signoff run of section 4. The following table gives the rise and fall errors in percent, model minus transistor, and the full-swing error of the worse edge.

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot | Full swing, worst (%) |
|---|---|---|---|---|---|---|---|
| 0 | commit 9702dfb | -8.49 / -7.96 | +4.22 / -1.81 | -1.03 / +1.38 | +0.56 / -11.38 | +8.38 / +13.62 | 5.41 (ff_cold) |
| 1 | turn-on charge over the drive, refit | -8.49 / -7.96 | +4.22 / -1.81 | -1.03 / +1.38 | +0.56 / -11.47 | +4.47 / +8.20 | 5.40 (ff_cold) |
| 2 | as 1, signoff runs (kept) | -8.49 / -7.95 | +4.19 / -1.79 | -1.05 / +1.36 | +0.56 / -11.53 | +4.38 / +8.11 | 5.40 (ff_cold) |
| 3 | as 1, tail capacitance not charged against the fall (diagnostic) | -8.49 / -12.60 | not run | not run | +0.56 / -17.94 | +4.47 / +0.38 | not run |

The errors of attempt 2 are worked out from the settling times that the bench prints to 0.01 ns, so they can differ from its row model_settling by 0.03 points. The change moves only ff_hot. There the 1 V step now takes part of the boost, and in the refit the model's 50 % point moves from 9.10 to 7.95 ns on the rise and from 10.58 to 8.63 ns on the fall. At the other corners the boost carries less current at 1 V (60 to 197 uA against 249 uA at ff_hot), and the model's settling moves by 0.04 ns at most (ff_cold fall, 27.36 to 27.32 ns, which takes its error from 11.38 % to 11.51 %). The full swing drives the boost beyond the largest step, where the table holds the charge of that step, and its error moves by at most 0.13 points.

Attempt 3 removes the tail capacitance from the falling drive in a scratch copy of the model, which speeds the falling ramp at every corner. It brings the ff_hot fall to 0.38 % but takes tt to 12.60 % and ff_cold to 17.94 %, because the transistors' slow tail of section 1 is then no longer hidden by the slow ramp. It was not kept.

## 4 Results

The following table gives the figures of `signoff sim signoff/sample_buffer.toml model --corner C --out /tmp/wt-step-runs/C` at commit 080b81e, one or two corners at a time. Some of the runs went on while the working tree held uncommitted changes to this note and to model/params/tt.txt, neither of which the bench reads. The transistor side simulates the extracted input and summing stages and the other four blocks (bias_network, output_stage, compensation, slew_boost) from their schematics. Icarus Verilog and Verilator agree to the printed digit.

| Corner | Transistor rise / fall (ns) | Model rise / fall (ns) | Step error (%) | Full-swing error (%) | Model UGB, lowest (MHz) |
|---|---|---|---|---|---|
| tt | 32.73 / 34.98 | 29.95 / 32.20 | 8.49 (rise) | 1.14 (rise) | 42.68 |
| ss_cold | 34.82 / 38.01 | 36.28 / 37.33 | 4.22 (rise) | 2.20 (fall) | 43.73 |
| ss_hot | 40.19 / 41.14 | 39.77 / 41.70 | 1.38 (fall) | 0.80 (rise) | 32.50 |
| ff_cold | 25.20 / 30.88 | 25.34 / 27.32 | 11.51 (fall) | 5.40 (rise) | 54.26 |
| ff_hot | 26.47 / 26.99 | 27.63 / 29.18 | 8.12 (fall) | 2.99 (rise) | 35.73 |

Against commit 9702dfb the worst step error over the corners falls from 13.62 % (ff_hot) to 11.51 % (ff_cold). The full-swing error moves by at most 0.13 points (ss_cold, 2.07 % to 2.20 %), and the model's lowest bandwidth is unchanged at every corner.

Every row of the model bench holds at every corner. model/params/tt.txt was written by `make model-params RUN=/tmp/wt-step-runs/tt/spec/model/tt`.

## 5 What is left

The aim of 5 % is still missed at tt and ff_cold by the tail of section 1 and at ff_hot by the falling ramp. The model describes neither the bottom-cascode gate line ncasc, whose kick by the falling edge recovers with about 10 ns (doc/notes/17-model.md section 3), nor any other slow bias line, so its tail after the slew is as quick as its pole pair allows. Its falling ramp is set by the tail currents, the fold limit and the tail capacitance C_t, which is fitted on the rising large step and is charged against both edges, and at commit 9702dfb the ramp came out 8 to 17 % slower than the transistors' at tt, ff_cold and ff_hot. Once the tail is described, the ramp will need the same care, because at tt and ff_cold the slow ramp now hides part of the missing tail. Neither was changed in this work.

Source: model, extracted input and summing stages and schematic elsewhere, in the runs named above. The scratch decks and refits of sections 1 to 3 were kept only under /tmp and are not part of the project.

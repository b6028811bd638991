# Unity-gain bandwidth of the real-number model

The row model_ugb_min (figure model.ugb_min_mhz, at least 30 MHz at every corner) is measured on the model itself. model/tb_ugb.sv runs model/sample_buffer.sv as the follower it is, with the parameter file of the corner, and steps its input by 2 mV at every level of the gm table. measure/model_fit.py (follower_ugb) turns each step response into the loop gain of the unity-feedback loop and finds where it crosses 1. The figure is the lowest crossover over the levels, and benches/model.py prints the lower of the Icarus Verilog and Verilator figures. It replaces the crossover that was computed from the fitted parameters (gm over 2 pi C_m with the DC gain and the pole pair), which could not disagree with those parameters and did not exercise the model's equations.

## 1 Testbench

After the fit, benches/model.py writes the levels of the gm table to ugb_levels.txt in the run folder (0.2 V to VDD - 0.2 V in 25 mV, so 105 levels at 3.0 V, 117 at 3.3 V and 129 at 3.6 V) and runs model/tb_ugb.sv in both simulators side by side with `+params=FILE`, `+levels=FILE` and `+wave=FILE`. The testbench drives only the ports vdd, inp, en and out, and reads dut.loaded and dut.supply. Its constants are listed in the following table.

| Constant | Value | Function |
|---|---|---|
| SETTLE | 300 ns | time at each level ahead of its step |
| QUIET | 20 ns | last part of SETTLE that is recorded |
| RECORD | 150 ns | time recorded after each step |
| STEP | 2 mV | upward step at each level |
| UGB_EVERY (benches/model.py) | 1 | gm rows from one level to the next |

The input moves to each level, stays there for SETTLE and then steps up by STEP. The record (time, input, output) holds a row at every change of the input and at every change of out while it records, and nothing else, so it follows the model's own time steps and needs no fixed grid. A row is held until time moves on, and a later change at the same time replaces it, so the time of the record strictly increases. Every input change falls on a whole nanosecond.

A step of 2 mV keeps the tanh of the slew linear, because gm times 2 mV is about 1.5 uA against a slew current I_up or I_down of 109 to 126 uA over the levels at tt. The steps of 1 mV and 5 mV at ss_hot and ff_hot moved the lowest figure by less than 2e-4 of its value. At single levels where the tables bend they moved it by up to 3 % (2 mV against 1 mV) and 7.5 % (5 mV against 1 mV), because a step samples the tables over its own span.

## 2 Measurement

For each step of size dV at time t_0, the response of the follower is

    H(f) = 1/dV * integral from t_0 to the end of the record of dout/dt exp(-j 2 pi f (t - t_0)) dt

with out piecewise linear between rows, so each interval is integrated exactly. The source resistance R_s and the input capacitance at balance C_in(0) form a pole ahead of the loop, because for a small step the model charges its input node as C_in(0) dv_in/dt = (v_src - v_in) / R_s. H is multiplied by 1 + j 2 pi f R_s C_in(0) to give the response from the input pin, with R_s and C_in(0) read from the parameter file. The loop gain of the unity-feedback follower is then L = H / (1 - H), and its crossover is the first frequency at which |L| falls through 1, found on a grid of 40 points a decade from 1 MHz to 1 GHz and interpolated between grid points on log scales.

The measurement stops with MeasureError, and the bench with it, in any of the following cases:

- the record is missing, does not parse, lacks a column, holds NaN, or its time does not strictly increase
- the record holds other than two runs of equal input for each level, or a level that differs from the level file by more than 1 uV
- a step is smaller than 0.1 mV or holds fewer than 20 rows
- the output moves by more than 1 % of the step within QUIET ahead of it, or within the last fifth of its record
- |L| is below 1 at 1 MHz, or never falls through 1 below 1 GHz

A broken small-signal path in model/sample_buffer.sv leaves |L| below 1 at 1 MHz, so it stops the bench. The tests in tests/test_measure_model_ugb.py read first-order and second-order followers of known crossover on uneven time steps within 1e-3, pick the lowest of three levels in either order, divide out a known source pole, and refuse each of the cases above. tests/test_model_sv.py runs the testbench at two levels in both simulators and refuses a missing, garbled or out-of-range level file.

## 3 Figures at five corners

The parameter files are those of `signoff sim signoff/sample_buffer.toml model --corner C` at commit 6ecb129 for each corner C, with input_stage and summing_stage extracted from their layouts and the other blocks from their schematics. The formula column is the ugb_min_mhz that those runs printed. The simulated figures come from tb_ugb.sv, run on copies of the same parameter files through run_ugb of benches/model.py in a working tree that differed from commit cf1dbcd only in a docstring and comments of measure/model_fit.py. They are listed in the following table.

| Corner | Levels | Formula (MHz) | Formula lowest at (V) | Icarus Verilog (MHz) | Verilator (MHz) | Lowest at (V) | Source pole not divided out (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 117 | 47.25 | 0.8 | 41.85 | 41.85 | 0.475 | 37.10 |
| ss_cold | 105 | 46.96 | 0.875 | 43.63 | 43.63 | 0.65 | 38.70 |
| ss_hot | 105 | 35.07 | 0.75 | 31.77 | 31.77 | 0.475 | 29.20 |
| ff_cold | 129 | 62.40 | 0.825 | 52.95 | 52.95 | 3.4 | 43.67 |
| ff_hot | 129 | 39.08 | 3.4 | 35.72 | 35.72 | 3.4 | 31.54 |

The two simulators wrote byte-identical records at every corner. The row holds at all five corners, with the least margin at ss_hot (1.77 MHz).

The simulated figure lies 7 to 15 % below the formula because the formula left out the auxiliary pairs. For a small signal the lag of the chain gates of doc/notes/17-model.md, section 1, is lag = (k - S) s tau / (1 + s tau) times (v_in - out), with S the slope of the static transfer, k the share of a fast movement and tau the chain time constant. Above 1 / (2 pi tau) an auxiliary pair therefore adds G (k - S) to the gm. At the lowest levels S is 0.96 to 0.99 and k is 0.59 to 0.68, so the term is negative. At 0.475 V at tt it is -0.116 mS against a gm of 0.722 mS. A linearization of the model's equations in a scratch script came within 0.5 % of the simulated figure at every corner with this term, and within 0.02 % of the formula without it. The source time constant R_s C_in(0) is 0.43 to 0.70 ns over the corners, a pole at 230 to 370 MHz.

The run time of the simulation alone, on a machine shared with other runs (load average 6 to 12 on 8 cores), is listed in the following table. Verilator takes a further 10 s to build, and reading and measuring the two records takes about 10 s each.

| Corner | Simulated time (us) | Icarus Verilog (s) | Verilator (s) | Record (MB) |
|---|---|---|---|---|
| tt | 52.8 | 722 | 4.6 | 70 |
| ss_cold | 47.4 | 643 | 3.9 | 71 |
| ss_hot | 47.4 | 627 | 3.8 | 68 |
| ff_cold | 58.2 | 769 | 4.4 | 63 |
| ff_hot | 58.2 | 798 | 4.2 | 56 |

Icarus Verilog takes 13 to 14 s per simulated microsecond at the model's fixed 10 ps step, so the full set of levels adds 10 to 14 minutes to each run of the model bench, with Verilator running beside it. UGB_TIMEOUT in benches/model.py allows it 30 minutes.

## 4 Planted fault

The [[fault]] entry reference_diode_doubled in signoff/sample_buffer.toml (tests/faults/reference_width.patch, every bias current halved) expects the row model_ugb_min to fail. It was run at ss_hot, the corner with the least margin, with `signoff sim signoff/sample_buffer.toml model --corner ss_hot` on a copy of commit cf1dbcd with the patch applied by `patch -p1` and `make layout` run there. The clean column is the ss_hot run of section 3. The formula row applies the formula of commit 6ecb129 to the same parameter files in a scratch script. The figures are listed in the following table.

| Figure | Clean | Patched | Unit |
|---|---|---|---|
| model.ugb_min_mhz, simulated | 31.77 (0.475 V) | 19.21 (0.475 V) | MHz |
| Formula from the fitted parameters | 35.07 (0.75 V) | 21.39 (0.65 V) | MHz |
| Source pole not divided out | 29.20 | 18.07 | MHz |
| model.settle_rise_ns / settle_fall_ns | 39.80 / 41.71 | 59.02 / 61.26 | ns |
| Transistor step, rise / fall | 40.19 / 41.14 | 56.35 / 56.62 | ns |
| model.settle_error_pct | 1.40 | 8.20 | % |

The patched run misses model_ugb_min by 10.8 MHz in both simulators and meets the other three model rows, so the fault is caught by the simulated figure alone, as the entry expects. The measurement passed all its checks on the patched model. The bench took 841 s, of which 166 s in ngspice and 603 s in Icarus Verilog for tb_ugb.sv. The other corners were not run with the patch.

## 5 Failures met

The first measurement took H from the input source as it is, without the source pole, and the same records read that way give 37.10 MHz at tt and 29.20 MHz at ss_hot, below the row. The pole of R_s C_in(0) lags the follower by 5 to 12 deg at the crossover, and H / (1 - H) charges that lag to the loop, which moves the crossover down by 8 to 18 %. The measurement now divides the pole out, as in section 2, and the column "Source pole not divided out" of section 3 keeps the figures without it.

To save Icarus time, a testbench that held each level for 150 ns and recorded 150 ns was tried first. Against a reference with 1500 ns for both, the lowest figure agreed within 1e-4 at every corner, but at ss_hot the level of 2.8 V read 36.27 MHz against 34.96 MHz. The tail that the 25 mV move from 2.775 V leaves behind was still running at the step, and the output moved by 1.4 % of the step within QUIET ahead of it. SETTLE is now 300 ns, which keeps every level within 2.1e-4 of the reference and the movement ahead of each step below 0.11 % of it, and the measurement refuses a step whose output moves by more than 1 % ahead of it. A record of 150 ns after the step leaves a slow tail of the chains (tau up to 200 ns near the soft clip) unfinished at some levels. That tail lies far below the crossover, and cutting the 1500 ns records of tt at 100 ns after the step moved no level by more than 1.5e-4.

Source: the runs named in sections 3 and 4. The reference runs and the variants of STEP, SETTLE and RECORD of sections 1 and 5 were made in Verilator only, on scratch copies of tb_ugb.sv with the parameter files of section 3, and are not part of the project. The linearization of section 3 and the formula row of section 4 come from scratch scripts that are not part of it either.

## 5 On the event-driven model

The model now steps on events with an adaptive step (doc/notes/30-model-speed.md), whose error is held to a tolerance of 20 uV at the input. On a 2 mV step that tolerance read the lowest crossover at ss_hot 0.5 % low (31.53 MHz against 31.68 MHz with 2 uV, parameter file of section 3, Icarus Verilog), so the model takes the tolerance from `+tolerance=V` and benches/model.py runs tb_ugb.sv with 2 uV (UGB_TOLERANCE). A 10 mV step with the default tolerance read 31.66 MHz. The run of the full set of levels then takes 6 to 18 s in Icarus Verilog and under 1 s in Verilator, against 10 to 14 minutes at the fixed 10 ps step, and the record is about 0.2 MB.

The chain share of doc/notes/32-model-full-swing.md, read at 100 MHz at the static point of the input, moves the small-signal term of section 3. The following table gives the figures of `signoff sim signoff/sample_buffer.toml model --corner C` at commit 9702dfb, which holds both, with input_stage and summing_stage extracted. Icarus Verilog and Verilator print the same figure at every corner.

| Corner | Levels | Lowest UGB (MHz) | Lowest at (V) | Icarus Verilog run (s) |
|---|---|---|---|---|
| tt | 117 | 42.68 | 0.2 | 18 |
| ss_cold | 105 | 43.73 | 0.6 | 13 |
| ss_hot | 105 | 32.50 | 0.2 | 8 |
| ff_cold | 129 | 54.26 | 3.4 | 12 |
| ff_hot | 129 | 35.73 | 3.4 | 10 |

With tests/faults/reference_width.patch the same run at ss_hot reads 20.29 MHz (doc/notes/18-circuit-faults.md, section 3).

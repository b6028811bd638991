# Model speed

model/sample_buffer.sv advances on events. It sleeps while it has settled, wakes on a change of inp, en or vdd, and while it moves takes steps of varying length, set by the error of each step and by the pole pair. The equations are those of doc/notes/17-model.md and doc/notes/29-model-boost.md, unchanged. They sit in one task (derive, under "Slopes" in the file), apart from the integrator. Before this work the state advanced every 10 ps by forward Euler and the testbench sampled the output every 10 ps, so the 4 us step at tt took 52 s in Icarus Verilog, longer than ngspice on the transistors.

## 1 Steps

A step of length h takes the slopes at its start, its midpoint and its end. Each state moves by the rule that suits its equation, as listed in the following table.

| State | Rule over a step |
|---|---|
| vin | exponential relaxation with R_s C_in(v_d), toward the target of the midpoint slope |
| chain gates | exponential relaxation with their own tau(g), toward the target of the midpoint slope |
| Miller node s | midpoint slope |
| out and dout/dt | pole pair solved exactly for s ramping from its start value at the midpoint slope, f_p and Q taken at the midpoint |
| boost charge | midpoint slope, cleared when the boost is at rest at the midpoint |

The clips of s and out to the swing follow every step, as before. The input node (R_s C_in = 0.50 ns at tt) and the fastest chain gates (0.86 ns, the shortest chain time constant in the tables of the five corners) are exact for a fixed target, so they no longer bound the step. The Miller node drives the pole pair and is driven explicitly by the output, so the pole pair still bounds the step at 2 / (2 pi f_p), about 2.3 ns at tt.

The same step by the trapezoid rule on the start and end slopes gives the error of the step. Each state's error counts as a voltage at the input. vin, s and out have weight 1, and a chain gate has its auxiliary gm over gm plus 0.1. The share of 0.1 keeps a chain gate accurate where its pair has no gm, because a gate keeps its error for its own time constant, up to 770 ns at tt. The next step is the last one times 0.9 (20 uV / error)^(1/3), held between 0.2 and 3 times the last, and a step with an error above 40 uV is redone shorter. The other limits of the step are listed in the following table.

| Limit | Value | Reason |
|---|---|---|
| pole pair | 2 / (2 pi f_p) | the Miller node moves on explicit slopes |
| bend between two steps | b h^2 / 8 at most 20 uV + 0.003 d | the output is recorded once a step and read as a straight line |
| first step after a change of inp or vdd | 10 ps | an input edge starts fast |
| shortest and longest step | 2 ps and 20 ns | delays resolve 1 ps, and a low f_p must not stretch the step |

Here d = |v_in + v_os - out| is the distance still to settle, and the bend b is (2 pi f_p)^2 times the free ringing of the pair plus d / (C_m / gm)^2.

A table keeps the interval and share of its last lookup in each of its two slots. The second column of a table is read at the point of the first, so nearly half of the lookups do not search, which saves time in Icarus Verilog, where the lookups take most of an evaluation.

## 2 Sleep

The model is in one of three modes. It moves while any part of the loop moves, steps its chain gates alone once the loop has settled, and sleeps once they have settled too. A part has settled when its travel left, its slope times its time constant, is below 1 uV. The time constants are R_s C_in for vin, C_m / gm for s, and 1 / (2 pi f_p) for out (with its second derivative over (2 pi f_p)^2 added). Each chain gate counts for the loop with its auxiliary gm over gm and for itself with weight 1. While the boost carries current, the loop counts as moving. With the loop settled, the chain gates relax exponentially toward their static levels in steps of twice the slowest chain time constant, and vin, s and out are held. The rest of the loop's travel, below 1 uV, is dropped.

A change of inp, en or vdd wakes the model and ends a step early (fork with join_any and disable fork). The span since the last wake is integrated to its end with inp as it was over the span, so the state always reaches the time of the change. While en is low the state is held and out keeps its value, as before. The model starts at the operating point of its input once its parameters are read and vdd is above 0, where before it started at the first 10 ps tick.

The modes of the 4 us step at tt are listed in the following table (Icarus Verilog, commit f7e466d with counters added in a scratch copy).

| Edge | Moving | Chain gates alone | Asleep from |
|---|---|---|---|
| rising, 2.000 us | 2000.0 to 2069.3 ns | 2069.3 to 2153.0 ns | 2153.0 ns |
| falling, 3.001 us | 3001.0 to 3072.1 ns | 3072.1 to 3525.9 ns | 3525.9 ns |

The whole step takes 331 steps, 10 more that were redone shorter, 11 steps of the chain gates alone and 716 evaluations of the slopes. The other four corners take 653 to 845 evaluations.

## 3 Testbench

model/tb_sample_buffer.sv records the output with the input and the time on each change of the output from 1.9 us on, and takes the waveform between two samples as a straight line. The final value of a segment is the time-weighted mean over its last 5 %, and the settling ends where the line from the last sample outside the 1 mV band to the next crosses the band, as measure/step.py does on the ngspice samples. Each input edge is a staircase of 10 levels, each held for 0.1 ns at the value of the 1 ns ramp in its middle. The wave file holds every sample, 316 rows at tt. doc/plots.py now takes the model's final value as a time-weighted mean as well, because a sleeping model leaves no sample in the end window of the step curve.

## 4 Speed

`make model-speed` takes the step deck that `signoff sim signoff/sample_buffer.toml step --corner tt --out build/model_speed/step` leaves in its run folder. That deck is benches/step.sp, the same step as the model testbench (1 V to 2 V at 2 us and back at 3.001 us, 1 ns edges, stop at 4.002 us, 1 kohm and 2 pF), on the extracted input and summing stages. benches/model_speed.py runs it again in ngspice in that folder with the .spiceinit of the run, and runs the model with model/params/tt.txt in both simulators. Each simulator runs three times in turn, on one thread, and the median counts. The builds are timed apart. The following table gives the figures of `make model-speed` at commit f7e466d, on 8 cores with a load average (1 min) of 3.74 before and 1.46 after.

| Simulator | Run (s) | Build (s) | Against ngspice |
|---|---|---|---|
| ngspice 45, transistors | 46.28 | | |
| Icarus Verilog 13.0, `vvp -n` | 0.1604 | 0.032 | 288.6 times faster |
| Verilator 5.046, `--binary --timing` | 0.007336 | 19.87 | 6309 times faster |

The three runs read 45.69 to 46.87 s in ngspice, 0.1545 to 0.1794 s in Icarus Verilog and 6.7 to 10.4 ms in Verilator, each with its process start. On the same machine at a load average of 2.6 to 3.2, the model of commit 6ecb129 took 52.47 s in Icarus Verilog (one run) and 0.26 to 0.50 s in Verilator (three runs).

## 5 Accuracy

The following table compares the model with the transistors at the five corners. The transistor steps and the parameter files come from `signoff sim signoff/sample_buffer.toml model --corner C --out /tmp/s16/model_C`, run in the main tree with the netlists, benches, model and measurement code of commit d3196d8 (unchanged up to 6ecb129, the base of this work), on the extracted input and summing stages. The old model's figures are those that run printed. The new model's figures come from the model of commit f7e466d with each run's model_params.txt, in Icarus Verilog and Verilator, which agree to the printed digit. The transistor settling is measured on each run's transistor_step.dat by measure/model_fit.py (settle_times), and the error is the larger magnitude of the two edges, as in the row model_settling.

| Corner | Transistors, rise / fall (ns) | Old model, rise / fall (ns) | Old error (%) | New model, rise / fall (ns) | New error (%) | Source |
|---|---|---|---|---|---|---|
| tt | 32.73 / 34.98 | 29.93 / 32.15 | 8.55 | 29.95 / 32.19 | 8.48 (rise) | model against extracted |
| ss_cold | 34.81 / 38.01 | 36.26 / 37.31 | 4.15 | 36.28 / 37.33 | 4.21 (rise) | model against extracted |
| ss_hot | 40.19 / 41.14 | 39.80 / 41.71 | 1.40 | 39.79 / 41.70 | 1.38 (fall) | model against extracted |
| ff_cold | 25.20 / 30.88 | 25.35 / 27.35 | 11.42 | 25.34 / 27.37 | 11.37 (fall) | model against extracted |
| ff_hot | 26.47 / 26.99 | 28.68 / 30.64 | 13.54 | 28.69 / 30.66 | 13.62 (fall) | model against extracted |

The rows model_settle_rise and model_settle_fall (at most 100 ns) hold with 41.70 ns at most, and model_settling (at most 15 %) holds at every corner with 13.62 % at most (ff_hot). The new engine moves the model's settling by 0.04 ns at most. The design target of 5 % is missed at tt, ff_cold and ff_hot by the old and the new engine alike. Those misses belong to the equations and the fit of doc/notes/29-model-boost.md, which this work leaves as they are.

The old engine was converged on the 1 V step. With its step cut to 1 ps and to 0.2 ps it settled in 29.93 / 32.16 ns at tt, against 29.93 / 32.15 ns with 10 ps. Near the upper rail it was not. On a step from 0.5 V to 2.8 V at tt (a scratch testbench, Verilator), the output rises to 3.02 V and comes back within 1 mV of 2.80 V only 303 ns after the edge, as the N-side chains relax. Over the microsecond after the edge the old engine lies up to 6.7 mV from the new engine run with a step error of 1 nV, and up to 3.4, 0.70 and 0.15 mV with its step cut to 5, 1 and 0.2 ps. The committed engine lies within 0.15 mV.

## 6 Failures met

The faults met on the way are listed in the following table. The figures are from scratch builds of the working tree before commit 49a2244 with the tt parameters in Verilator, against the settling of the old engine with a 1 ps step (29.93 / 32.16 ns).

| Failure | Cause | Fix |
|---|---|---|
| the first event-driven build settled in 30.50 / 32.50 ns however short its steps, and vin stood still for the first nanoseconds of each edge | in a product, Verilator 5.046 truncates $realtime to whole time units, so a span between two wakes read 0 | $realtime is read into a variable before it is scaled |
| the settling moved with the step error and did not converge (30.64 / 32.77 ns at 10 nV) | a delay is rounded to 1 ps, and the rest of a span shorter than half the shortest step was dropped | every span is integrated to its end |
| with the old testbench, which held the output over its 10 ps grid, the settling read 0.17 / 0.26 ns late | the output changes once a step, up to 2 ns apart | the testbench records the output on its changes and interpolates the band crossing |
| the fall read 32.58 ns against 32.16 ns with steps of 1.7 ns at the band crossing | the straight line between two samples cuts across the ringing | the bend limit of section 1 |
| the step from 0.5 V to 2.8 V lay 2.4 mV from the converged output for 1 us after the edge | gate_nb took an error of 2.6 mV in the first 2 ns, while vin was below 2.4 V, where the auxiliary N pair has no gm and the gate's error had no weight, and kept it (3.8 mV 25 ns after the edge) where the pair has gm | a chain gate's error counts with 0.1 beyond its pull, which leaves 0.15 mV |

Source: model. The speed figures are from `make model-speed` at commit f7e466d, and the accuracy figures from the /tmp/s16 runs of section 5 with the model of that commit. The scratch testbenches and builds of sections 2, 5 and 6 were kept only under /tmp and are not part of the project.

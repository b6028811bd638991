# Slew boost in the real-number model

The slew boost (spice/slew_boost.spice) pulls current out of gate_p and gate_n together while inp runs more than a threshold above out, and pushes current into both while out runs above inp. It is off at balance. model/sample_buffer.sv adds this current to the slew currents of the amplifier. The boost current I_b(v_d) is a function of the differential input v_d = v_in - out, positive when it pulls the gates down, and is added on the side of its sign after the fold limit:

    I_up   = I_N(v_in) + I_P(out) + C_t d(v_in - out)/dt + max(I_b(v_in - out), 0)
    I_down = min(I_P(v_in) + I_N(out) - C_t d(v_in - out)/dt, I_fold) + max(-I_b(v_in - out), 0)

The other equations of doc/notes/17-model.md section 1 are unchanged.

## 1 Fit

The boost table comes from a DC sweep in benches/model.py (deck boost.sp) of the slew_boost block alone, on the netlist of the corner. inp and out are driven to VDD/2 + v_d/2 and VDD/2 - v_d/2, with v_d from -(VDD - 1) to VDD - 1 V in 20 mV steps, so that the ends reach the levels of the large step (0.5 V and VDD - 0.5 V). en, enb, gate_p and gate_n are held by voltage sources at their values in the mid-rail operating point (op.raw), and I_b is the current that the sources of gate_p and gate_n return. The deck takes about 0.4 s at tt.

measure/model_fit.py (boost_table) accepts the sweep in either order and stops the fit if the drive is not monotonic, does not span balance, holds NaN, carries more than 0.1 uA at balance, or pulls against the drive anywhere by more than 0.1 uA. When it loads the file, the model stops with `$fatal` if the table does not increase, does not span balance, carries more than 0.1 uA at balance or pulls against the drive.

With the boost on, the tail capacitance C_t and the fold limit I_fold are fitted from the large step as before, with the boost current added to the ramp's drive. Both are means over the 30 % to 70 % window of the ramp, weighted by time. The simulator takes short steps where the boost switches on and off, and a plain mean over the samples overweights them. At tt the plain mean gives 218 uA of boost on the rising ramp against 157 uA weighted by time, which puts C_t at 0.63 pF and the model's settling error at 13.4 % (section 3).

    C_t    = <I_N(v_in) + I_P(out) + I_b(v_in - out)> / rate_rise - C_m
    I_fold = C_m rate_fall + <I_b(v_in - out)>

## 2 Agreement

The following table gives the figures of `signoff sim signoff/sample_buffer.toml model --corner C --schematic --out /tmp/model15/C`, all from the schematic. The runs at tt, ss_hot and ff_cold were made at commit c7a3d07, and those at ss_cold and ff_hot at commit ae14e6d, which differs only in model/params/tt.txt, a file the bench does not read. Icarus Verilog and Verilator agree to the printed digit. The error is model minus transistor, rising and falling edge, and the row model_settling takes the larger magnitude.

| Corner | Transistor rise / fall (ns) | Model rise / fall (ns) | Error (%) | Model UGB, lowest (MHz) | C_t (pF) | I_fold (uA) | I_b at +1 V / -1 V (uA) |
|---|---|---|---|---|---|---|---|
| tt | 33.71 / 35.11 | 32.33 / 33.41 | -4.1 / -4.8 | 47.29 | 0.164 | 163.7 | 155.0 / -124.0 |
| ss_hot | 41.22 / 41.85 | 37.70 / 39.25 | -8.5 / -6.2 | 35.12 | 0.323 | 157.0 | 125.3 / -109.7 |
| ff_cold | 25.67 / 30.58 | 27.82 / 28.76 | +8.4 / -5.9 | 62.42 | 0.074 | 197.7 | 196.7 / -154.2 |
| ss_cold | 36.13 / 38.57 | 37.42 / 40.24 | +3.6 / +4.3 | 46.95 | 0.538 | 128.5 | 82.1 / -59.6 |
| ff_hot | 27.05 / 27.16 | 24.53 / 25.55 | -9.3 / -5.9 | 39.49 | 0.159 | 198.3 | 248.6 / -206.2 |

The rows model_settling (at most 15 %), model_ugb_min (at least 30 MHz), model_settle_rise and model_settle_fall (at most 100 ns) hold at all five corners. The boost carries at most 0.6 uA inside |v_d| < 0.6 V (ff_hot) and turns on above 1 uA at |v_d| = 0.60 V (ff_hot) to 0.88 V (ss_cold). model/params/tt.txt was written by `make model-params RUN=/tmp/model15/tt/spec/model/tt` from the tt run.

## 3 What the table leaves out

The fitted I_fold of 128 to 198 uA lies above the 130 to 137 uA of XM2 of doc/notes/27-slew-limit.md at four corners, and C_t varies from 0.07 to 0.54 pF against 0.15 to 0.18 pF before the boost. Both absorb what the static table does not describe. The following table compares the table with the boost current measured in a scratch copy of big.sp of the tt run, with 0 V sources in series with the gate_p and gate_n pins of the block and the ramp windows of section 1.

| Edge | Ramp (V/us) | Table, plain mean (uA) | Table, weighted by time (uA) | Measured, weighted by time (uA) |
|---|---|---|---|---|
| rise | 133.3 | 218.3 | 157.3 | 195.4 |
| fall | 120.9 | -158.1 | -123.1 | -190.7 |

The measured current follows v_d with a delay of the order of 1 to 2 ns at tt. Turning on, it carries -484 uA 2 ns into the fall, where the table gives -827 uA. Turning off, it is still 79 uA 8 ns into the rise, where the table gives 20 uA, and -362 uA 4 ns into the fall, where the table gives -152 uA. The large step also no longer ramps steadily. At tt out reaches 1.83 V 4 ns after the rising input edge, falls back to 1.71 V at 6 ns and then ramps on, and on the falling edge it reaches 1.53 V at 4 ns and returns to 1.61 V at 6 ns. The 30 % to 70 % windows hold these excursions.

The table is taken about mid-rail. Scratch sweeps of the same block at tt with inp held at 2.8 V (rise) or 0.5 V (fall) and out swept read 143, 524 and 941 uA at v_d = 1.0, 1.5 and 2.0 V against 155, 558 and 988 uA in the table, and within 3 % of it on the falling side. The model also leaves out the sense current, about one eighth of I_b, which flows through the sense resistor straight into or out of out, the gate voltages during the slew, which differ from the held mid-rail values, and the capacitance of the block on gate_p, gate_n and out.

The 1 V step of the settling rows reaches v_d of about 1 V at the start of each edge, where the table gives 60 to 250 uA over the corners, for a few ns. With the boost rows of the tt parameters set to zero and C_t and I_fold as fitted, the model settles in 34.10 / 30.26 ns at tt (Icarus Verilog), against 32.33 / 33.41 ns with them. With C_t and I_fold from plain means (0.63 pF and 128.8 uA) it settles in 29.19 / 31.74 ns.

## 4 Not run

The extracted layout was not run. Neither were mismatch samples nor crossing corners. The scratch runs of sections 1 and 3 were made only at tt.

Source: model and schematic, `signoff sim signoff/sample_buffer.toml model --corner C --schematic` as given in section 2. The scratch decks of section 3 (big.sp with ammeters and the two common-mode sweeps of boost.sp) and the refits of sections 1 and 3 with the model in Icarus Verilog used the tt run folder /tmp/model15/tt and are not part of the project.

## 5 Turn-on charge, and decks with the boost held off

The fit of sections 1 to 3 failed on the extracted netlists. In the signoff run of commit becd690 the model's 1 V fall at tt read 27.9 ns against 35.0 ns of the transistors (20.2 % against the 15 % of model_settling), and under the planted reference fault the tail-capacitance fit stopped on a negative value at ff_hot. Three changes, made in this order, brought it back. The model bench was run with `signoff sim signoff/sample_buffer.toml model --corner C` (extracted) for each.

| Change | tt (%) | ss_cold (%) | ss_hot (%) | ff_cold (%) | ff_hot (%) |
|---|---|---|---|---|---|
| fit of sections 1 to 3 (signoff run of becd690) | 20.16 | 9.73 | 13.82 | 12.54 | 8.08 |
| large step with the boost held off | 16.24 | not run | 10.37 | not run | not run |
| and the turn-on charge | 10.53 | 6.16 | 10.64 | 22.73 | 13.47 |
| and the input-admittance sweep with the boost held off (kept, commit d3196d8) | 8.55 | 4.15 | 1.40 | 11.42 | 13.54 |

The large step now runs with the sense gates of the boost tied to out (BOOST_OFF in benches/model.py), so C_t and I_fold describe the pairs and the fold alone, as before the boost, and read 0.09 to 0.37 pF and 134 to 139 uA over the corners. A burst of the boost ramps the output faster than the static table allows, and fitting through it had moved both constants.

A step of v_d from balance turns the boost on only after a delay that shrinks as v_d grows. In two steps of the boost alone at tt (a transient after the DC sweep of deck boost.sp), the current reached 10 % of its final value after 1.0 ns for a step to 1.5 V (558 uA) and 0.55 ns for 2.3 V (1195 uA), and after 1.47 ns for -1.5 V (-437 uA) and 3.5 ns for -1.0 V (-124 uA). The products lie between 0.44 and 0.66 pC, the charge that the sense device spends on the diode node of its mirror before the mirror conducts. The model holds the boost off until the table current integrated since the boost last sat at zero reaches that charge, q_b:

    I_b,model = I_b(v_in - out)   once   integral of |I_b(v_in - out)| dt >= q_b,   else 0

measure/model_fit.py (boost_charge) takes q_b as the mean over a step each way to 0.75 times the large step of the time to 10 % of the final current times that current, and stops the fit on a step that is missing, held too briefly or turned the wrong way. It reads 565 to 707 fC over the corners. The 1 V step of the settling rows then gets almost none of the boost, as the transistors do. The single charge has since been replaced by a table over the drive (doc/notes/33-model-step-agreement.md section 2).

The input-admittance sweep drives inp open loop with inn held at mid-rail, while out sits at a rail. The boost senses inp - out, so there it saw the railed output, turned on and loaded inp with a sense device in conduction, which moved the input-capacitance table by up to 54 % at ff_cold and lengthened the model's 1 V rise there from 25.3 to 30.5 ns with every other parameter of the older fit kept. That sweep now also runs with the boost held off.

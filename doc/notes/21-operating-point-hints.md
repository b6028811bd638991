# Operating-point hints in the sweep benches

CI took 63 to 64 minutes on 8 cores (runs of commits 93ed189 and f68f548) against the 30 minutes aimed for. The loop bench took 12 to 15 minutes a run and the gm bench 15 to 23 minutes a corner once the input and summing stages came from their extracted netlists.

## Cause

Every operating point of the buffer from scratch failed the direct Newton iteration and went to dynamic gmin stepping, about 1500 iterations and 4 s with the 461 devices of the extracted netlists (a scratch op at tt, `rusage`: 3.5 s of the 4.2 s in device loads). An ac analysis in ngspice solves its own operating point from the initial junction guesses, so the previous op of the sweep gave it nothing. The loop bench ran three such ops at each of its 59 common-mode levels, and the gm bench two at each of its 117 levels. Neither a larger iteration limit (itl1=1000), noopiter, source stepping nor reltol=1e-3 brought the iteration count down.

## Fix

The loop, gm and internal-loop decks declare a nodeset on every named net of the buffer (block ports and the nets labelled in the drawn cells), each set from a parameter. One op at mid-rail fills the parameters in with alterparam, and reset rebuilds the circuit with them. Every later op and ac op of the sweep then converges directly in about 15 iterations, from 0.2 V to VDD - 0.2 V and at every corner tried (tt, ss at 3.0 V and 3.6 V, ff at 3.0 V and 3.6 V, hot and cold). A hint set taken at another corner does not carry over, which is why the hints come from the same run. The follower check after each op still catches an op that lands on another solution.

A nodeset on a net that does not exist stops ngspice with a syntax error when the line holds several nets, so each deck lists only the nets that its own circuit has (the internal-loop decks, with inn tied to out, leave inn out).

## Result

`signoff sim signoff/sample_buffer.toml loop --corner tt` now takes 59 s for its three supplies, gm 63 s and internal_loops 49 s, against about 15, 20 and 4 minutes before. The figures moved by less than 0.01 % of their values (UGB 47.9506 against 47.9472 MHz, flatness 22.6855 against 22.6943 %, phase margin 66.0200 against 66.0198 deg, switch-over gaps 3.1453 against 3.1450 mV and -2.4419 against -2.4466 mV, internal loops 50.5511 against 50.5516 deg), which is within the Newton tolerance of the two operating points.

Source: extracted input and summing stages, schematic elsewhere; the earlier figures from the CI run of commit f68f548, the new ones from `signoff sim` at commit 651f21c.

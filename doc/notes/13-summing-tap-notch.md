# Metal1 notch at the well tap of XM5

The first drawing of the summing stage (layout/summing_stage.py, before commit 171821c) gave one DRC error in `signoff run signoff/summing_stage.toml --only drc`: M1.b (Metal1 space or notch of at least 0.18 um) at (59.52, 52.745), where the Metal1 drop from the float_hi bus meets the ntap1 strip in the n-well of XM5.

Cause: the drop was drawn up to 0.1 um above the origin of the ntap1 cell, taking the Metal1 of the tap to start at its active edge. For a 10 um long tap the PCell starts its Metal1 0.11 um above the origin, so the two shapes stopped 10 nm apart and formed a notch.

Fix: the drop now runs 0.5 um into the tap, so it overlaps the Metal1 of the tap for any tap length. The same run then gave zero DRC errors, and LVS matched (11 devices and 13 ports).

Source: the drawn layout, `signoff run signoff/summing_stage.toml --only drc,lvs,pex`, before and after the fix.

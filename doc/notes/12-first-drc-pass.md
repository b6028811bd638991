# First DRC pass of the drawn input stage

The first GDS of input_stage and follower_n failed the kit's DRC in a few places, all in the wiring script and none in a PCell. The table below gives each rule, its cause and the fix in layout/input_stage.py.

| Rule | Cause | Fix |
|---|---|---|
| M4.b | the 0.26 um by 0.6 um Via3 pad stood out of the 0.28 um trunks into the next trunk | no pad on the trunk, which encloses the cut |
| M2.b | the Via1 pads on the source and drain columns came 0.07 um from the Via2 pads of risers on the same strap | no M2 pad on a strap, which encloses both cuts |
| pSD.b | the pSD of neighbouring P pair halves, 0.6 um apart, left a 0.24 um slot | one pSD box over each P pair row |
| M1.b | the Metal1 that shorts a dummy's gate bar to its columns left 0.11 um notches | the box spans the dummy's outer columns and overlaps the via pads |
| M2.b | the Via1 pads at the bottom heads of the resistor array came 0.12 um from the vss rail | the array moved up by 0.3 um |

After the fixes `signoff run signoff/input_stage.toml --only drc,lvs,pex` gave zero DRC errors.

# Isolbox of the N followers

The schematic gave each N follower an isolbox of w=66u l=8u. Its inner p-well is 5.9 um by 63.9 um, and XFNA (six fingers of 10 um at l=1 um) has an active area of 8.58 um by 10 um, so the device does not fit in either orientation.

A first box of 15.5 um by 12.5 um, with the p-well tie strip 0.3 um from the inner NWell edge, failed the kit's DRC in `signoff run signoff/follower_n.toml --only drc,lvs,pex`: nmosi.b asks that nBuLay enclose the active area inside the isolated p-well by 1.24 um, and nmosi.c asks 0.39 um from that active area to the NWell ring.

Fix: the box is 16 um by 12.5 um (layout/input_stage.py, SIZES). XFNA sits 0.9 um from the inner edge at the sides, its gate bar faces the bottom of the box, and the p-well tie runs along the top, 0.8 um inside, where the source fingers reach it in Metal1. The DRC of follower_n and of input_stage then passed (`signoff run signoff/follower_n.toml`, `signoff run signoff/input_stage.toml --only drc,lvs,pex`).

#==============================================================================
# follower_n.py  Isolated N follower and its sink, drawn alone
#==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

import input_stage as stage  # noqa: E402

PORTS = ["vdd", "vss", "inn", "nbias", "follow_na"]


def draw_follower_n():
    sheet = stage.Sheet("follower_n")
    draw = sheet.box
    x_left, x_chain = 0.0, 4.0

    # same rows and band as the input stage, with five trunks
    trunks = [("vss", 1.0), ("inn", stage.TRUNK), ("nbias", stage.TRUNK),
              ("follow_na", stage.TRUNK), ("vdd", 1.2)]
    block = stage.Block(sheet, trunks, stage.Y_BAND, x_left, x_chain + 24.0)
    for net in PORTS:
        block.label(net)

    # vss rail, substrate tie and edge strap
    rail_y = stage.Y_RAIL_VSS
    for layer in ("m1", "m2"):
        draw(layer, x_left, rail_y - 0.9, x_chain + 22.0, rail_y + 0.9)
    sheet.pcell("ptap1", {"w": "20u", "l": "1u"}, x_chain - 1.0, rail_y - 0.5)
    draw("m3", x_left, rail_y - 0.9, x_left + 2.0, block.trunk_y["vss"] + 0.5)
    for k in range(3):
        cx = x_left + 0.5 + 0.5 * k
        sheet.via(cx, rail_y, 1, 3, pads=False)
        sheet.via(cx, block.trunk_y["vss"], 3, 4, pads=False)
        block.reach["vss"].append(cx)

    # current sink, far row, at the 15 uA of tests/cases/follower_n.spice
    sink = stage.Mos(sheet, "XIFNA", x_chain, stage.Y_N2, gate="top", w=7.5, ng=3)
    stage.single(sheet, block, sink, stage.PHASE_N2, "nbias", "follow_na", rail_y)
    stage.tgo_cover(sheet, [sink])

    # follower in its isolbox, near row
    stage.n_follower(sheet, block, "XFNA", "XBNA", x_chain, stage.Y_N1, "inn", "follow_na",
                     stage.PHASE_N1)
    block.finish()
    return sheet


if __name__ == "__main__":
    draw_follower_n().save("build/gds/follower_n.gds")

"""Column periphery (colperi.sch) layout, one bitcell column wide, generated from its netlist:

    python -m sram.periphery.layout

Bottom to top: output latch (stack), the StrongARM sense amplifier (sram/senseamp/layout.tcl, placed
as a cell), input flip-flop + write driver + precharge (stack). bl/blb enter at the top at the
bitcell's bitline x, pass the top stack on met2 tracks and land on the sense amplifier's inputs; sp/sn
leave the sense amplifier downwards to the latch; din comes up from the bottom edge; pre_b, wen and clk
are full-width met3 lines, se a full-width met1 line at the sense amplifier's foot. Full-deck DRC and
netgen LVS against colperi.sch; writes build/layout/colperi.json.
"""
from __future__ import annotations

import sys
from pathlib import Path

from sram import stack
from sram.layout_cells import Cell, cli
from sram.netlist import netlist

HERE = Path(__file__).resolve().parent
SRAM = HERE.parent
W = stack.W_COL
SA_H = 13.15                                   # sense amplifier height (senseamp/layout.tcl)
SA_IN = 2.55                                   # foot of the sense amplifier's inp/inn met1 pads
GAP = 0.3
X_BL, X_BLB = 0.53, 3.38                      # met2 columns (cell x)
X_D, X_DB = 0.93, 1.33                         # flip-flop outputs up past the sense amplifier
X_SP, X_SN = 1.73, 2.53                        # sense amp outp/outn columns (met2)
X_SN_VIA = 2.73                                # outn's via sits clear of the se column
PORTS = ["bl", "blb", "pre_b", "wen", "se", "clk", "din", "dout", "vdd", "vss"]


def colperi_tcl(name: str = "colperi", replica: bool = False) -> tuple[str, dict]:
    """Tcl drawing the column periphery cell; info: heights and the sense amp position."""
    subs = stack.read_subckts(netlist(HERE / "colperi.sch"))
    mos, _cells = stack.flatten(subs, "colperi", keep={"senseamp"})
    low = [m for m in mos if m.name.startswith(("xdin.", "xol."))]
    high = [m for m in mos if m.name.startswith(("xwd.", "xpre."))]
    # bottom stack: input flip-flop, then the output latch under the sense amplifier
    bot = stack.build(name + "_lo", low, exit_x={"sp": X_SP, "sn": X_SN, "d": X_D, "db": X_DB},
                      exits={"sp": "top", "sn": "top", "d": "top", "db": "top", "din": "bottom",
                             "dout": "bottom"}, straps=["clk"],
                      ordering=[m.name for m in low if m.name.startswith("xdin.")] +
                               [m.name for m in low if m.name.startswith("xol.")])
    y_sa = bot.height + GAP
    y_hi = y_sa + SA_H + GAP
    order_hi = [m.name for m in high if m.name.startswith("xwd.")] + \
               [m.name for m in high if m.name.startswith("xpre.")]
    top = stack.build(name + "_hi", high, fixed={"bl": X_BL, "blb": X_BLB, "d": X_D, "db": X_DB},
                      exits={"bl": "both", "blb": "both", "d": "bottom", "db": "bottom"},
                      straps=["pre_b", "wen"], y0=y_hi, ordering=order_hi)
    h = y_hi + top.height
    t = stack.clear_cell(name)
    t += stack.tcl_rects(bot.rects) + stack.tcl_rects(top.rects)
    t += f"box values 0 0 0 0\ngetcell senseamp child 0 0 parent 0um {stack.um(y_sa)}\n"
    r = []
    # vss: bottom rail up to the sense amp's vss rail, and a met2 spine to the top stack's rail
    r += [("metal1", 0, bot.height, 0.23, y_sa + 0.57)]
    r += [("metal2", -0.14, bot.height - 0.6, 0.14, y_hi + 0.6)]
    for y in (bot.height - 0.4, y_hi + 0.4):
        r += [("via1", -0.13, y - 0.13, 0.13, y + 0.13), ("metal1", -0.16, y - 0.16, 0.23, y + 0.16)]
    # vdd: top rail down to the sense amp's vdd rail; met2 spine up from the bottom rail
    r += [("metal1", W - 0.23, y_sa + SA_H - 0.7, W, y_hi)]
    r += [("metal2", W - 0.14, bot.height - 0.6, W + 0.14, y_sa + SA_H - 0.18)]
    for y in (bot.height - 0.4, y_sa + SA_H - 0.44):
        r += [("via1", W - 0.13, y - 0.13, W + 0.13, y + 0.13), ("metal1", W - 0.23, y - 0.16, W + 0.16, y + 0.16)]
    # top stack n-well joins the sense amplifier's
    r += [("nwell", stack.NWELL_X, y_sa + SA_H - 0.1, W + 0.13, y_hi)]
    # bl/blb down to the sense amp inputs (met1 pads at y_sa + 3.40 .. 3.77)
    for x, xa, xb in ((X_BL, X_BL - 0.13, 1.35), (X_BLB, W - 1.35, X_BLB + 0.13)):
        r += [("metal2", x - 0.13, y_sa + SA_IN, x + 0.13, y_hi + 0.1),
              ("via1", x - 0.13, y_sa + SA_IN + 0.055, x + 0.13, y_sa + SA_IN + 0.315),
              ("metal1", xa, y_sa + SA_IN, xb, y_sa + SA_IN + 0.37)]
    # sp/sn: via on the sense amp's cross-connection lines, met2 down to the latch stack
    for x, xv, yv in ((X_SP, X_SP, y_sa + SA_H - 5.265), (X_SN, X_SN_VIA, y_sa + SA_H - 4.865)):
        r += [("via1", xv - 0.13, yv - 0.13, xv + 0.13, yv + 0.13), ("metal1", xv - 0.16, yv - 0.13, xv + 0.16, yv + 0.13),
              ("metal2", xv - 0.13, yv - 0.16, xv + 0.13, yv + 0.16),
              ("metal2", min(x, xv) - 0.07, yv - 0.13, max(x, xv), yv + 0.13),
              ("metal2", x - 0.07, bot.height - 0.1, x + 0.07, yv + 0.16)]
    # d/db through the sense amp region
    r += [("metal2", x - 0.13, bot.height - 0.1, x + 0.13, y_hi + 0.1) for x in (X_D, X_DB)]
    # se: full-width met1 line over the sense amp's se contact pad
    r += [("metal1", 0.0, y_sa + 0.74, W, y_sa + 1.07)]        # joins the neighbours' se lines
    t += stack.tcl_rects(r)
    labels = [("se", "metal1", 0.4, y_sa + 0.74, 0.8, y_sa + 1.07)]
    labels += [l for l in bot.labels if l[0] in ("dout", "din", "clk")]
    labels += [l for l in top.labels if l[0] in ("bl", "blb", "pre_b", "wen", "vdd", "vss")]
    t += stack.tcl_rects([], labels, PORTS)
    t += stack.abut_box(0, 0, W, h)
    t += f"select top cell\nsave {name}\n"
    return t, {"height": h, "y_sa": y_sa, "y_hi": y_hi, "bot": bot, "top": top}


def cells() -> list[Cell]:
    tcl, info = colperi_tcl()
    pre = f"source {SRAM / 'senseamp' / 'layout.tcl'}\nsenseamp_draw\n"
    return [Cell("colperi", pre + tcl, HERE / "colperi.sch")]


def main() -> int:
    return cli("periphery", cells)


if __name__ == "__main__":
    sys.exit(main())

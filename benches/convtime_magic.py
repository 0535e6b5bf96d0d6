"""convtime_magic: convtime's conversion on a drawn block's merged netlist and on Magic's own.

The converter benches simulate each drawn block with its devices merged
(layout/reduce_fingers.py for the pump's fingers, layout/merge_cdac.py for
the DAC's units). This bench runs convtime's one conversion at the corner
with those netlists (from $SIGNOFF_NETLIST), then once for each drawn block
with Magic's netlist of that block as extracted, and prints the codes and
each block's difference, so that no merge can drift from its extraction.

signoff replaces any cell named as the block, so Magic's netlist comes in as
BLOCK_magic: the run's own copy of cells/petac_tdc.spice, found before the
project's, instantiates it.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402

ROOT = blocks.ROOT
# the drawn blocks, with their instance in cells/petac_tdc.spice
INSTANCE = {"petac_pump": "XPUMP", "petac_cdac": "XCDAC"}
DECK = "benches/convtime.sp"
# convtime's saves cut to what its measures read
SAVE = "save v(vdd) v(clk) v(valid) v(ready) v(code)"


def body():
    """convtime's deck with its save and its waveform file cut."""
    lines = []
    for line in (ROOT / DECK).read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    lines = [line for line in lines if not line.lower().startswith(("save ", "wrdata "))]
    tran = [i for i, line in enumerate(lines) if line.lower().startswith("tran ")]
    if len(tran) != 1:
        raise MeasureError(f"{DECK}: {len(tran)} tran lines")
    lines.insert(tran[0], SAVE)
    return "\n".join(lines)


def prepare(folder, block):
    """A run folder whose cells/ holds the logic's wrapper and, for Magic's
    netlist of the block, the converter that instantiates it."""
    blocks.logic_wrapper(folder)
    tdc = folder / "cells/petac_tdc.spice"
    if not block:
        if tdc.exists():
            tdc.unlink()
        return
    magic = ROOT / f"build/extracted/{block}.spice"
    if not magic.is_file():
        raise blocks.SimulationError(f"{magic} is missing (make pump-netlist cdac-netlist)")
    netlist, count = re.subn(rf"^\.subckt {block}\b", f".subckt {block}_magic", magic.read_text(),
                             flags=re.M | re.I)
    netlist = re.sub(rf"^\.ends {block}\b", f".ends {block}_magic", netlist, flags=re.M | re.I)
    if count != 1:
        raise MeasureError(f"{magic}: {count} definitions of {block}")
    (folder / f"{block}_magic.spice").write_text(netlist)
    text, count = re.subn(rf"^({INSTANCE[block]} .*) {block}\s*$", rf"\1 {block}_magic",
                          (ROOT / "cells/petac_tdc.spice").read_text(), flags=re.M)
    if count != 1:
        raise MeasureError(f"cells/petac_tdc.spice: no {INSTANCE[block]} line")
    tdc.write_text(f".include {folder / (block + '_magic.spice')}\n" + text)


def main():
    env = blocks.environment()
    deck = Path(env["SIGNOFF_DIR"], "convtime_run.sp")
    deck.write_text(body())
    codes = {}
    for block in (None, *INSTANCE):
        name = block or "merged"
        folder = Path(env["SIGNOFF_DIR"], f"convtime_{name}")
        prepare(folder, block)
        _, text = blocks.run(f"convtime_{name}", str(deck), env, pcode=None, minutes=20)
        codes[name] = read_figures(text, ["code"])["code"]
        print(f"code_{name} = {codes[name]:g}")
    for block in INSTANCE:
        print(f"{block.removeprefix('petac_')}_code_difference = {codes[block] - codes['merged']:g}")


if __name__ == "__main__":
    blocks.command(main)

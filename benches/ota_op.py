"""Saturation margin of every OTA device at its operating point, outputs at VCM, in the offset bench's fixture."""

import os
import pathlib
import re
import subprocess

from benches import converter

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "ota_offset.sp"

# Power-down switches are off, and MB3 and MB10 are the triode halves of the self-cascode bias stacks.
SKIPPED = re.compile(r"(?i)^xmd|^xmb3$|^xmb10$")


def devices(netlist):
    body = re.search(r"(?ims)^\.subckt\s+imacyc_ota\s.*?^\.ends", netlist)
    if not body:
        raise converter.SimulationError("the netlist has no imacyc_ota")
    found = re.findall(r"(?im)^(x\S+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet\w*)", body[0])
    return [(name.lower(), model.lower()) for name, model in found if not SKIPPED.match(name)]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    chosen = devices(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    fixture = FIXTURE.read_text().split("\n", 1)[1]
    prints = [f"print @m.xota.{name}.m{model}[vds] @m.xota.{name}.m{model}[vdsat]" for name, model in chosen]
    deck = "\n".join(["* imacyc OTA operating point", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"', fixture.replace(".endc", "\n".join(prints) + "\n.endc")])
    (folder / "op.sp").write_text(deck)
    with open(folder / "op.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "op.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^\s*Error", text):
        raise converter.SimulationError(f"the operating point failed; see {folder / 'op.log'}")

    margins = {}
    for name, model in chosen:
        found = {quantity: re.search(rf"(?m)^@m\.xota\.{re.escape(name)}\.m{model}\[{quantity}\] = (\S+)", text) for quantity in ("vds", "vdsat")}
        if not all(found.values()):
            raise converter.SimulationError(f"no vds or vdsat printed for {name}")
        margins[name] = abs(float(found["vds"][1])) - abs(float(found["vdsat"][1]))
    worst = min(margins, key=margins.get)
    for name in sorted(margins, key=margins.get)[:6]:
        print(f"{name}: {margins[name] * 1e3:.1f} mV past saturation")
    print(f"closest: {worst}")
    converter.log_figure("sat_margin_mv", margins[worst] * 1e3, 4)


if __name__ == "__main__":
    main()

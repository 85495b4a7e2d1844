"""OTA operating point with the outputs at VCM and at both residue ends: saturation margins and DC gain."""

import math
import os
import pathlib
import re
import subprocess

from benches import converter, waves

# Devices left out by their nets, which hold in the schematic and in the extraction alike: power-down switches and
# presets (gate on PD or PDB), dummies (drain and source on one net), and the triode halves of the self-cascode bias
# stacks, between YN and VSS and between YP and VDDA.
POWER_DOWN = {"pd", "pdb"}
TRIODE = ({"yn", "vss"}, {"yp", "vdda"})

# Differential output levels: VCM, and each output at 0.4 V and 1.2 V
LEVELS = {"centre": 0.0, "high": 0.8, "low": -0.8}
GAIN_HZ = 10

# Unity-gain buffer at DC: each output drives the opposite input through a VCM - VCMI level shift, which also
# sets the output difference. The 1 F capacitors take the inputs over from the feedback above a few nHz, so an AC
# source at 10 Hz sees the open-loop gain at the operating point.
FIXTURE = """
vdda vdda 0 {vdd}
vss vss 0 0
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 20p
vpd pd 0 0

xbias vdda vss pd ip1 ip2 in1 in2 imacyc_bias
xota vdda vss inp inn outp outn cmc vcm pd ip1 ip2 in1 in2 imacyc_ota
coutp outp 0 0.6p
coutn outn 0 0.6p

vshp outp shp {vcm - vcmi}
vshn outn shn {vcm - vcmi}
rfn shp inn 1e9
rfp shn inp 1e9
cacp inp acp 1
cacn inn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180

* DC stand-in for the switched-capacitor CMFB: CMC = mean output + VBN - VCM, the battery set once the bias is known
rsp outp cms 1e9
rsn outn cms 1e9
vbat cmx cms 0
rcmc cmx cmc 1e9
"""


class OperatingPointError(converter.SimulationError):
    """An operating point whose figures can't be read."""


def devices(netlist):
    body = re.search(r"(?ims)^\.subckt\s+imacyc_ota\s.*?^\.ends", netlist)
    if not body:
        raise OperatingPointError("the netlist has no imacyc_ota")
    found = re.findall(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet\w*)", body[0])
    chosen = []
    for name, drain, gate, source, model in found:
        ends = {drain.lower(), source.lower()}
        if gate.lower() in POWER_DOWN or len(ends) == 1 or ends in TRIODE:
            continue
        chosen.append((name.lower(), model.lower()))
    if not chosen:
        raise OperatingPointError("imacyc_ota has no device to judge")
    return chosen


# The stand-in's battery, set from the bias that a first operating point finds
BALANCE = ["op", "let vbatv = v(ip1) - v(vcm)", "set vbv = $&vbatv", "alter vbat dc = $vbv"]


def control(chosen, vcm, vcmi):
    lines = [".control", "set num_threads=1", *BALANCE]
    for name, level in LEVELS.items():
        lines += [f"alter vshp dc = {vcm - vcmi + level / 2}", f"alter vshn dc = {vcm - vcmi - level / 2}", "op",
                  f"echo level {name}", "print v(outp) v(outn)"]
        lines += [f"print @m.xota.{device}.m{model}[vds] @m.xota.{device}.m{model}[vdsat]" for device, model in chosen]
        lines += [f"ac lin 1 {GAIN_HZ} {GAIN_HZ}", "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))", "print gain"]
    return lines + [".endc", ".end", ""]


def sections(text):
    """{level: printed text of that level} from a log, in the order the levels were run."""
    parts = re.split(r"(?m)^level (\w+)\s*$", text)
    found = dict(zip(parts[1::2], parts[2::2]))
    if sorted(found) != sorted(LEVELS):
        raise OperatingPointError(f"the log has levels {sorted(found)}, not {sorted(LEVELS)}")
    return found


def number(text, name):
    found = re.search(rf"(?m)^{re.escape(name)} = (\S+)", text)
    if not found:
        raise OperatingPointError(f"no {name} printed")
    try:
        value = float(found[1])
    except ValueError:
        raise OperatingPointError(f"{name} = {found[1]} is not a number") from None
    if not math.isfinite(value):
        raise OperatingPointError(f"{name} is not finite")
    return value


def margins(text, chosen):
    """Margin past saturation, |vds| - |vdsat| in V, of every chosen device."""
    found = {}
    for name, model in chosen:
        prefix = f"@m.xota.{name}.m{model}"
        found[name] = abs(number(text, f"{prefix}[vds]")) - abs(number(text, f"{prefix}[vdsat]"))
    return found


def closest(found):
    """(name, margin) of the device nearest to leaving saturation."""
    name, value = waves.worst({name: -margin for name, margin in found.items()})
    return name, -value


def gain_db(text):
    gain = number(text, "gain")
    if gain <= 0:
        raise OperatingPointError(f"gain {gain} is not positive")
    return 20 * math.log10(gain)


def main():
    values = converter.corner()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    chosen = devices(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    deck = "\n".join(["* imacyc OTA operating point", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"', FIXTURE, *control(chosen, values["vcm"], values["vcmi"])])
    (folder / "op.sp").write_text(deck)
    # Notes go to their own file, because ngspice's stderr would break into the printed values.
    with open(folder / "op.log", "w") as log, open(folder / "op.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=notes)
    text = (folder / "op.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^\s*Error", text + (folder / "op.err").read_text(errors="replace")):
        raise OperatingPointError(f"the operating point failed; see {folder / 'op.log'}")

    results = {}
    for level, part in sections(text).items():
        outputs = number(part, "v(outp)") - number(part, "v(outn)")
        if abs(outputs - LEVELS[level]) > 0.02:
            raise OperatingPointError(f"the outputs sit {outputs:.3f} V apart at level {level}, not {LEVELS[level]} V")
        found = margins(part, chosen)
        results[level] = (gain_db(part), closest(found))
        print(f"{level}: outputs {number(part, 'v(outp)'):.3f} and {number(part, 'v(outn)'):.3f} V, gain {results[level][0]:.1f} dB")
        for name in sorted(found, key=found.get)[:4]:
            print(f"  {name}: {found[name] * 1e3:.1f} mV past saturation")

    ends = ("high", "low")
    converter.log_figure("sat_margin_mv", results["centre"][1][1] * 1e3, 4)
    converter.log_figure("gain_db", results["centre"][0], 4)
    converter.log_figure("sat_margin_ends_mv", min(results[level][1][1] for level in ends) * 1e3, 4)
    converter.log_figure("gain_ends_db", min(results[level][0] for level in ends), 4)


if __name__ == "__main__":
    main()

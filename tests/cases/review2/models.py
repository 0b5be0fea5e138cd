import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "models"
if "PDK_ROOT" not in os.environ:
    sys.exit("models.py: PDK_ROOT is not set")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SUBSETS = Path(os.environ.get("UPKEEP_CACHE", HERE.parents[2] / "build" / "cache")) / "subsets"


def fail(message):
    sys.exit(f"models.py: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing file {path}")
    return path.read_text()


def replace_once(text, old, new, where):
    count = text.count(old)
    if count != 1:
        fail(f"expected one '{old}' in {where}, found {count}")
    return text.replace(old, new)


# Some subsets include their devices file by a path relative to the project
# root, so we rewrite that include to an absolute path to load them from here.
def subset(section):
    path = SUBSETS / f"sky130A_{section}.lib.spice"
    text = read(path)
    devices = SUBSETS / f"sky130A_{section}_devices.spice"
    read(devices)
    pattern = re.compile(rf'^\.include "[^"]*sky130A_{section}_devices\.spice"$', re.MULTILINE)
    text, count = pattern.subn(f'.include "{devices}"', text)
    if count != 1:
        fail(f"expected one devices include in {path}, found {count}")
    return text


def retitle(text, title):
    first, rest = text.split("\n", 1)
    if not first.startswith("* Model subset"):
        fail(f"unexpected first line '{first}'")
    return f"* {title}\n" + rest


# ngspice draws a new value at every reference of a .param whose expression
# holds AGAUSS or GAUSS, so each model card of each instance gets its own draw.
# A parameter that refers to such a draw is evaluated once, at load, and then
# holds one value for the whole netlist, which is the kit's intent.
def shared(text):
    lines = []
    pattern = re.compile(r"^\.param (\w+) = (.*GAUSS.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            name, expression = match.groups()
            lines.append(f".param {name}_draw = {expression}")
            lines.append(f".param {name} = {{{name}_draw}}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def rename_section(text, old, new, where):
    text = replace_once(text, f".lib {old}\n", f".lib {new}\n", where)
    return replace_once(text, f".endl {old}\n", f".endl {new}\n", where)


def write(name, text):
    (OUT / name).write_text(text)


def main():
    OUT.mkdir(exist_ok=True)
    tt = subset("tt")
    mc = subset("mc")
    tt_parameters = f'"{KIT}/continuous/parameters_fet_tt.spice"'
    ss_parameters = f'"{KIT}/continuous/parameters_fet_ss.spice"'
    kit_tt = read(KIT / "continuous" / "parameters_fet_tt.spice")

    def variant(base, section, name, title, old, new):
        text = replace_once(base, old, new, f"{section} subset")
        text = rename_section(text, section, name, name)
        write(f"{name}.lib.spice", retitle(text, title))

    # CELL NETLISTS
    read(CELLS)
    write("cells.spice", f'.include "{CELLS}"\n')

    # KIT SECTIONS
    write("tt.lib.spice", tt)
    write("mc.lib.spice", mc)
    variant(tt, "tt", "ss", "tt subset with the kit's ss parameter file", tt_parameters, ss_parameters)
    variant(tt, "tt", "mm", "tt subset with the switches of the kit's tt_mm section",
            ".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n")
    write("kit_mc.spice", f'.lib "{KIT}/sky130.lib.spice" mc\n')

    # DIE-WIDE DRAWS
    write("parameters_fet_tt_shared.spice", shared(kit_tt))
    variant(mc, "mc", "mc_shared", "mc subset with each process draw made once per load",
            tt_parameters, f'"{OUT}/parameters_fet_tt_shared.spice"')

    # CASE 2 MOVED SS FILE
    line = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.015}\n"
    moved = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.01+corner_factor*0.015}\n"
    text = replace_once(read(KIT / "continuous" / "parameters_fet_ss.spice"), line, moved, "ss parameters")
    write("parameters_fet_ss_moved.spice", text)
    variant(tt, "tt", "ss_moved", "tt subset with the ss parameter file, nfet_01v8 vth0 moved by +10 mV",
            tt_parameters, f'"{OUT}/parameters_fet_ss_moved.spice"')

    # CASE 3 WIDTH DRAW FROZEN
    # We multiply the draw by zero instead of deleting it, so that every other
    # draw keeps its place in the sequence and the samples stay paired.
    line = ".param sw_activecd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)\n"
    frozen = ".param sw_activecd = {0.0+corner_factor*0.0} + 0*process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)\n"
    text = replace_once(kit_tt, line, frozen, "tt parameters")
    write("parameters_fet_tt_activecd_frozen.spice", text)
    variant(mc, "mc", "mc_activecd_frozen", "mc subset with the sw_activecd draw multiplied by zero",
            tt_parameters, f'"{OUT}/parameters_fet_tt_activecd_frozen.spice"')
    write("parameters_fet_tt_shared_activecd_frozen.spice", shared(text))
    variant(mc, "mc", "mc_shared_activecd_frozen", "mc_shared with the sw_activecd draw multiplied by zero",
            tt_parameters, f'"{OUT}/parameters_fet_tt_shared_activecd_frozen.spice"')

    # CASE 6 UNRELATED DRAW
    anchor = ".param mismatch_factor=1\n"
    draw = ".param unrelated_draw = AGAUSS(0,1,1)\n"
    variant(mc, "mc", "mc_unrelated_draw", "mc subset with one unrelated draw ahead of the kit's files",
            anchor, anchor + draw)
    used = ".param unrelated_value = {unrelated_draw}\n"
    variant(mc, "mc", "mc_unrelated_used", "mc subset with one unrelated draw, referenced once ahead of the kit's files",
            anchor, anchor + draw + used)


if __name__ == "__main__":
    main()

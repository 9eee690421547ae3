"""Capacitance extraction of the drawn array, with the MIM plate shielding metal 3 from metal 4.

The kit's Magic technology orders the MIM planes after every metal, so an extraction counts the
metal 4 top-plate strap over each metal 3 bottom plate as wiring capacitance on top of the MIM
device, whose model already holds it: 41 fF on each 0.93 pF base plate, 4 % of C_f. This
extraction uses a copy of the technology, made outside the project for the run, in which each MIM
plane lies between the metals it joins. Everything else follows the kit's extraction settings.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

PLANES = {"metal3": 6, "cap1": 7, "metal4": 8, "cap2": 9, "metal5": 10, "metali": 11, "block": 12, "comment": 13}
PLANE_LINE = re.compile(r"^(\s*planeorder\s+)(\w+)(\s+)(\d+)\s*$")

SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{netlist}"
}} problem]}} {{ puts "Error: $problem"; exit 1 }}
quit -noprompt
"""


def shielded_technology(text):
    """The technology text with the MIM planes between their metals; every plane must be found."""
    found = set()
    lines = []
    for line in text.splitlines(keepends=True):
        match = PLANE_LINE.match(line)
        if match and match.group(2) in PLANES:
            found.add(match.group(2))
            line = f"{match.group(1)}{match.group(2)}{match.group(3)}{PLANES[match.group(2)]}\n"
        lines.append(line)
    missing = sorted(set(PLANES) - found)
    if missing:
        raise ValueError(f"technology has no planeorder for {', '.join(missing)}")
    return "".join(lines)


def schematic_ports(path, cell):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return match.group(1).split()


def with_ports(netlist, cell, ports):
    """The extracted subcircuit renamed to cell, its ports in the schematic's order."""
    text = netlist.replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}_flat\b(.*)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"extraction has no subcircuit {cell}_flat")
    drawn = match.group(1).split()
    if sorted(drawn) != sorted(ports):
        raise ValueError(f"extracted ports {drawn} differ from the schematic's {ports}")
    text = text.replace(match.group(0), f".subckt {cell} {' '.join(ports)}")
    return re.sub(rf"^\.ends\s+{cell}_flat\b", f".ends {cell}", text, flags=re.MULTILINE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract the drawn array, capacitance only")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="cap_array")
    parser.add_argument("--schematic", default="cells/cap_array.spice")
    args = parser.parse_args(argv)
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic")
    ports = schematic_ports(args.schematic, args.cell)

    with tempfile.TemporaryDirectory(prefix="dowsecv-extract-") as work:
        with open(os.path.join(kit, "sky130A.tech")) as handle:
            technology = shielded_technology(handle.read())
        with open(os.path.join(work, "sky130A.tech"), "w") as handle:
            handle.write(technology)
        with open(os.path.join(kit, "sky130A.magicrc")) as handle:
            rc, count = re.subn(r"^tech load .*$", f"tech load {work}/sky130A.tech", handle.read(),
                                flags=re.MULTILINE)
        if count != 1:
            raise SystemExit("the kit's magicrc has no single tech load line")
        with open(os.path.join(work, "magicrc"), "w") as handle:
            handle.write(rc)
        raw = os.path.join(work, "extracted.spice")
        with open(os.path.join(work, "extract.tcl"), "w") as handle:
            handle.write(SCRIPT.format(gds=os.path.abspath(args.gds), cell=args.cell, netlist=raw))
        log = os.path.splitext(args.netlist)[0] + ".log"
        with open(log, "w") as handle:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", "magicrc", "extract.tcl"],
                                    cwd=work, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0 or not os.path.exists(raw):
            raise SystemExit(f"magic extraction failed, see {log}")
        with open(raw) as handle:
            netlist = with_ports(handle.read(), args.cell, ports)
    with open(args.netlist, "w") as handle:
        handle.write(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())

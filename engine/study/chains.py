"""Write a chain of inverters and its floorplan into a build folder, for the
engine's scaling measurement. Inverter i drives inverter i + 1, the first half
of the chain lies in row 0 and the second half in row 1."""

import pathlib
import sys

# One size for every inverter. It fills the bands of the committed frame.
NMOS = "sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1"
PMOS = "sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1"
NMOS_WIDTH = 630
PMOS_WIDTH = 840


def whole(text, what):
    if not text.isdigit():
        sys.exit(f"chains.py: {what} must be a whole number, not '{text}'")
    return int(text)


def netlist(count):
    cell = f"chain_{count}"
    nets = ["A"] + [f"n{i}" for i in range(1, count)] + ["X"]
    lines = [f"* Chain of {count} inverters from A to X, for the engine's scaling measurement.\n",
             f"* Inverters 1 to {count // 2} lie in row 0 and the rest in row 1.\n",
             "\n",
             f".subckt {cell} A X VDD VSS\n"]
    for i in range(1, count + 1):
        if i in (1, count // 2 + 1):
            lines.append(f"\n* row {0 if i == 1 else 1}\n")
        gate, drain = nets[i - 1], nets[i]
        lines.append(f"XMP{i} {drain} {gate} VDD VDD {PMOS}\n")
        lines.append(f"XMN{i} {drain} {gate} VSS VSS {NMOS}\n")
    lines.append("\n.ends\n")
    return cell, lines


def floorplan(count):
    lines = [f"# Inverters 1 to {count // 2} in row 0, the rest in row 1\n"]
    for i in range(1, count + 1):
        row = 0 if i <= count // 2 else 1
        lines.append(f"device XMP{i} p{row}\n")
        lines.append(f"device XMN{i} n{row}\n")
    lines.append("\npin A left\npin X right\n")
    return lines


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: chains.py COUNT NMOS_FINGER_MAX PMOS_FINGER_MAX FOLDER")
    count = whole(sys.argv[1], "COUNT")
    nmos_max = whole(sys.argv[2], "NMOS_FINGER_MAX")
    pmos_max = whole(sys.argv[3], "PMOS_FINGER_MAX")
    folder = pathlib.Path(sys.argv[4])
    if count < 2 or count % 2:
        sys.exit(f"chains.py: COUNT {count} must be even and at least 2, so that each row holds half")

    # sizes within the frame's bands
    if NMOS_WIDTH > nmos_max:
        sys.exit(f"chains.py: NMOS finger {NMOS_WIDTH} nm is wider than the band limit {nmos_max} nm")
    if PMOS_WIDTH > pmos_max:
        sys.exit(f"chains.py: PMOS finger {PMOS_WIDTH} nm is wider than the band limit {pmos_max} nm")

    if not folder.is_dir():
        sys.exit(f"chains.py: FOLDER {folder} is not a folder")
    cell, lines = netlist(count)
    (folder / f"{cell}.spice").write_text("".join(lines))
    (folder / f"{cell}.floor").write_text("".join(floorplan(count)))


if __name__ == "__main__":
    main()

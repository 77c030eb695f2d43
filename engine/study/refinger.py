"""Copy one subcircuit of the kit's stdcell netlist into a build folder, with
every device wider than its band's finger limit split into fingers. The kit's
own file is only read. A sixth argument renames the subcircuit, so that a
study layout does not carry the kit cell's name."""

import math
import sys


def nm(text):
    scale = {"u": 1000.0, "n": 1.0}
    return round(float(text[:-1]) * scale[text[-1].lower()])


def main():
    if len(sys.argv) not in (6, 7):
        sys.exit("usage: refinger.py KIT_SPICE CELL NMOS_MAX PMOS_MAX OUT [NEW_NAME]")
    source, cell, nmos_max, pmos_max, out = sys.argv[1:6]
    name = sys.argv[6] if len(sys.argv) == 7 else cell
    limits = {"sg13_lv_nmos": int(nmos_max), "sg13_lv_pmos": int(pmos_max)}
    lines, inside = [], False
    for number, line in enumerate(open(source), 1):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True

            # The engine draws VDD and VSS rails only.
            missing = [supply for supply in ("VDD", "VSS") if supply not in words[2:]]
            if missing:
                sys.exit(f"{source}:{number}: .subckt {cell} has no port {' or '.join(missing)}, "
                         "the supply names that the engine draws")
            line = " ".join([".subckt", name] + words[2:]) + "\n"
        if not inside:
            continue
        if words and words[0].startswith("X") and len(words) > 5 and words[5] in limits:
            params = dict(w.split("=") for w in words[6:])
            width = nm(params["w"])
            fingers = max(1, math.ceil(width / limits[words[5]]))
            while width % (fingers * 10):
                fingers += 1
            line = " ".join(words[:6] + [f"w={width}n", f"l={params['l']}", f"ng={fingers}", "m=1"]) + "\n"
        lines.append(line)
        if words[:1] == [".ends"]:
            break
    if not lines or not inside:
        sys.exit(f"{source}: no subcircuit {cell}")
    open(out, "w").writelines(lines)


if __name__ == "__main__":
    main()

"""Copy one subcircuit of the kit's stdcell netlist into a build folder, with
every device wider than its band's finger limit split into fingers. The kit's
own file is only read."""

import math
import re
import sys


def nm(text):
    scale = {"u": 1000.0, "n": 1.0}
    return round(float(text[:-1]) * scale[text[-1].lower()])


def main():
    source, cell, nmos_max, pmos_max, out = sys.argv[1:6]
    limits = {"sg13_lv_nmos": int(nmos_max), "sg13_lv_pmos": int(pmos_max)}
    lines, inside = [], False
    for line in open(source):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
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

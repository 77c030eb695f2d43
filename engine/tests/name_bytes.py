"""Checks that a placement file holds a port's name as the same UTF-8 bytes
that the netlist gave, unescaped, as the name of a pin and as the net of its
shapes. The name comes in hex, so that no shell or locale touches it."""

import json
import sys


def main(path, name_hex):
    name = bytes.fromhex(name_hex)
    with open(path, "rb") as f:
        raw = f.read()
    problems = []

    # the bytes as written
    pin = b'{"name": "' + name + b'", "layer": "Metal1"'
    net = b'"net": "' + name + b'"'
    if raw.count(pin) != 1:
        problems.append("%d pins named %r, not one" % (raw.count(pin), name))
    if net not in raw:
        problems.append("no shape of the net %r" % name)
    if b"\\u" in raw:
        problems.append("an escaped character in the file")

    # the file read back as JSON
    try:
        placement = json.loads(raw.decode("utf-8"))
    except ValueError as e:
        problems.append("the file is no UTF-8 JSON: %s" % e)
    else:
        text = name.decode("utf-8")
        pins = [p["name"] for p in placement["pins"]]
        if pins.count(text) != 1:
            problems.append("pins %r hold %r %d times" % (pins, text, pins.count(text)))
        if not any(s["net"] == text for s in placement["shapes"]):
            problems.append("no shape reads back with the net %r" % text)

    for p in problems:
        print("%s: %s" % (path, p))
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: name_bytes.py PLACEMENT NAME_IN_HEX")
    sys.exit(main(sys.argv[1], sys.argv[2]))

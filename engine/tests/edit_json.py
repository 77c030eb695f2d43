"""Writes a copy of a JSON file with some values replaced, for tests that feed
the engine an odd rules deck or frame. Each edit is KEY=VALUE, where KEY may
name a nested key with dots (drc_rules.M1_b) and VALUE is JSON."""

import json
import sys


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: edit_json.py IN OUT KEY=VALUE...")
    with open(sys.argv[1]) as f:
        doc = json.load(f)
    for edit in sys.argv[3:]:
        key, _, value = edit.partition("=")
        *parents, last = key.split(".")
        node = doc
        for parent in parents:
            node = node[parent]
        if last not in node:
            sys.exit("edit_json.py: no key %s in %s" % (key, sys.argv[1]))
        node[last] = json.loads(value)
    with open(sys.argv[2], "w") as f:
        json.dump(doc, f, indent=1)


main()

#!/usr/bin/env python3
"""Flat schematic for netgen"""

import math
import re
import sys
from pathlib import Path


def read_cards(path, seen=None):
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    cards = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
            continue
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            cards += read_cards(path.parent / name, seen)
            continue
        cards.append(line.strip())
    return cards


def parse(cards):
    circuits = {}
    current = None
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = {"ports": ports, "defaults": defaults, "body": []}
            circuits[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["body"].append(words)
    return circuits


def evaluate(text, scope):
    text = text.strip("{}'")
    try:
        return float(text)
    except ValueError:
        pass
    names = {key: value for key, value in scope.items()}
    names["sqrt"] = math.sqrt
    return float(eval(re.sub(r"(\d)u\b", r"\1e-6", text), {"__builtins__": {}}, names))


def flatten(circuits, name, nets, scope, prefix, out):
    circuit = circuits[name]
    local = {}
    for key, value in circuit["defaults"].items():
        local[key] = evaluate(value, scope)
    local.update(scope)
    mapping = dict(zip(circuit["ports"], nets))

    def net(label):
        return mapping.get(label, prefix + label)

    for words in circuit["body"]:
        kind = words[0][0].lower()
        given = [w for w in words[1:] if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        if kind == "x" and plain[-1].lower() in circuits:
            params = {key: evaluate(value, local) for key, value in (w.split("=", 1) for w in given)}
            flatten(circuits, plain[-1].lower(), [net(n) for n in plain[:-1]], params,
                    prefix + words[0] + ".", out)
            continue
        values = [f"{key}={evaluate(value, local):.6g}" for key, value in (w.split("=", 1) for w in given)]
        terminals = plain[:-1] if kind == "x" else plain[:2]
        tail = plain[-1:] if kind == "x" else plain[2:]
        out.append(" ".join([prefix + words[0], *[net(n) for n in terminals], *tail, *values]))


def main():
    source, top, target = sys.argv[1:4]
    circuits = parse(read_cards(source))
    if top not in circuits:
        sys.exit(f"flat_schematic: no subcircuit {top} in {source}")
    body = []
    flatten(circuits, top, circuits[top]["ports"], {}, "", body)
    lines = [f"* {top}, flattened", f".subckt {top} {' '.join(circuits[top]['ports'])}", *body, ".ends", ""]
    Path(target).write_text("\n".join(lines))
    print(f"flat_schematic: {top} with {len(body)} devices")


if __name__ == "__main__":
    main()

import re

KIT_HBT = {"npn13g2"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(texts):
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"nested .subckt {words[1]}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = {"name": words[1], "ports": ports, "instances": []}
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends with no .subckt")
                subcircuits[current["name"]] = current
                current = None
            elif current is not None and words[0].startswith("x"):
                current["instances"].append(instance_words(line))
    if current is not None:
        raise ValueError(f".subckt {current['name']} has no .ends")
    return subcircuits


def top_instances(text):
    """Instance lines of a deck that stand outside every .subckt and before .control."""
    found = []
    depth = 0
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            break
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            found.append(line)
    return found


def instance_words(line):
    words = re.sub(r"\s*=\s*", "=", line.lower()).split()
    nodes = [word for word in words[1:] if "=" not in word]
    return {"name": words[0], "model": nodes[-1], "nodes": nodes[:-1]}


def hbts(subcircuits, top_line):
    """Flattened (path, collector, base, emitter) of every npn13G2 below one top-level instance."""
    found = []
    _walk(subcircuits, instance_words(top_line), "", {}, found)
    return found


def _walk(subcircuits, instance, prefix, mapping, found):
    path = prefix + instance["name"]
    nodes = [_flat(node, prefix, mapping) for node in instance["nodes"]]
    if instance["model"] in KIT_HBT:
        found.append((path, nodes[0], nodes[1], nodes[2]))
        return
    cell = subcircuits.get(instance["model"])
    if cell is None:
        return
    if len(cell["ports"]) != len(nodes):
        raise ValueError(f"{path}: {len(nodes)} nodes for {len(cell['ports'])} ports of {cell['name']}")
    inner = dict(zip(cell["ports"], nodes))
    for child in cell["instances"]:
        _walk(subcircuits, child, path + ".", inner, found)


def _flat(node, prefix, mapping):
    if node in ("0", "gnd"):
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix.rstrip(".") + "." + node if prefix else node


def save_lines(fixed_nodes, hbts):
    """.save lines for fixed vectors and the collector and emitter of every HBT, six a line."""
    names = list(fixed_nodes)
    for _, collector, _, emitter in hbts:
        for node in (collector, emitter):
            if node != "0" and f"v({node})" not in names:
                names.append(f"v({node})")
    return [".save " + " ".join(names[start:start + 6]) for start in range(0, len(names), 6)]

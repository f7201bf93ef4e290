# ----------------------------------------------------------------------
# extracted.py   OTA output loop broken in an extracted netlist
# ----------------------------------------------------------------------
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """The extracted netlist does not hold what the loop break needs."""


def _lines(text):
    """Logical lines, continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _split(line):
    """Instance name, nodes, model (None for a bare element) and the rest."""
    words = line.split()
    params = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if words[0][0] in "xX":
        return words[0], words[1:params - 1], words[params - 1], words[params:]
    return words[0], words[1:3], None, words[3:]


def break_output(text, cell, out, driver, tap, sense, prefix="xota_", network=()):
    """Text of cell renamed CELL_open, with every device of the OTA that
    touches out moved onto the new port driver, and the summing node
    brought out on the port tap through 1 mOhm. The OTA's devices are its
    transistors and the capacitor between out and a net of the OTA
    (prefix), and so are the wiring capacitors between out and such nets.
    A transistor with a terminal on a net of network is a switch of the
    feedback network and stays on out. Returns the text and the count of moved transistors, capacitors and
    wiring capacitors."""
    lines = _lines(text)
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line)), None)
    if start is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[i])), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    ports = lines[start].split()[2:]
    if out not in ports:
        raise NetlistError(f"subcircuit {cell} has no port {out}")

    moved = {"mos": 0, "cap": 0, "wire": 0}
    body = []
    for line in lines[start + 1:end]:
        if not line.strip() or line.lstrip()[0] in "*$":
            body.append(line)
            continue
        name, nodes, model, rest = _split(line)
        if out in nodes:
            others = [node for node in nodes if node != out]
            if model in MOS_MODELS and nodes.index(out) < 3 and not set(others) & set(network):
                kind = "mos"
            elif model == "cap_cmim" and others and all(node.startswith(prefix) for node in others):
                kind = "cap"
            elif model is None and name[0] in "cC" and all(node.startswith(prefix) for node in others):
                kind = "wire"
            else:
                kind = None
            if kind:
                nodes = [driver if node == out else node for node in nodes]
                moved[kind] += 1
        body.append(" ".join([name, *nodes, *([model] if model else []), *rest]))

    if not any(sense in _split(line)[1] for line in body if line.strip() and line.lstrip()[0] not in "*$"):
        raise NetlistError(f"subcircuit {cell} has no net {sense}")
    if moved["mos"] == 0 or moved["cap"] != 1:
        raise NetlistError(f"found {moved['mos']} OTA transistors and {moved['cap']} compensation capacitors on {out}")
    head = f".subckt {cell}_open {' '.join(ports)} {driver} {tap}"
    rewritten = [head, *body, f"rsense {sense} {tap} 1m", f".ends {cell}_open"]
    return "\n".join(rewritten) + "\n", moved


def without_couplings(text, pairs):
    """Text with every wiring capacitor between the nets of each pair
    deleted, and the count deleted for each pair. A pair with none is an
    error, so a renamed net cannot pass as a deletion of nothing."""
    wanted = {frozenset(pair): pair for pair in pairs}
    dropped = {pair: 0 for pair in pairs}
    kept = []
    for line in _lines(text):
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            key = frozenset(words[1:3])
            if key in wanted:
                dropped[wanted[key]] += 1
                continue
        kept.append(line)
    empty = [pair for pair, count in dropped.items() if count == 0]
    if empty:
        raise NetlistError(f"no wiring capacitor between {', '.join(' and '.join(pair) for pair in empty)}")
    return "\n".join(kept) + "\n", dropped

# Parallel MOS fingers of an extracted netlist merged into one device each: merge_fingers.py IN.spice OUT.spice
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
REQUIRED = ("w", "l", "as", "ad", "ps", "pd")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuit(words, where):
    """The name of the subcircuit that an X line calls, the last word before its parameters."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise NetlistError(f"{where}: cannot read {words[0]}")
    return words[end - 1].lower()


def read_mos(words, where):
    if len(words) < 6 or words[5].lower() not in MOS_MODELS:
        raise NetlistError(f"{where}: a MOS needs four nodes, a model and its sizes")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise NetlistError(f"{where}: cannot read the parameter {word!r}")
        params[key.lower()] = text
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise NetlistError(f"{where}: {name} has no {', '.join(missing)}")
    if value(params.pop("m", "1"), where) != 1:
        raise NetlistError(f"{where}: {name} has m other than 1")
    sizes = {key: value(params.pop(key), where) for key in REQUIRED}
    sizes["ng"] = value(params.pop("ng", "1"), where)
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "sizes": sizes, "others": tuple(sorted(params.items()))}


def merge(text):
    """Returns the merged netlist and the device counts before and after."""
    head, body, tail = [], [], []
    groups = {}
    fingers = 0
    state = "head"
    for number, line in logical_lines(text):
        where = f"line {number}"
        if not line or line.startswith("*"):
            (head if state == "head" else body if state == "body" else tail).append(line)
            continue
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if state != "head":
                raise NetlistError(f"{where}: a second .subckt")
            head.append(line)
            state = "body"
            continue
        if card == ".ends":
            if state != "body":
                raise NetlistError(f"{where}: .ends with no .subckt")
            tail.append(line)
            state = "tail"
            continue
        if state != "body":
            raise NetlistError(f"{where}: {words[0]} outside the subcircuit")
        if card[0] in "cr":
            if len(words) != 4:
                raise NetlistError(f"{where}: {words[0]} needs two nodes and a value")
            value(words[3], where)
            body.append(line)
        elif card[0] == "x" and subcircuit(words, where) in MOS_MODELS:
            device = read_mos(words, where)
            fingers += 1
            pair = tuple(sorted((device["drain"], device["source"])))
            key = (device["model"], device["gate"], device["bulk"], pair, device["sizes"]["l"], device["others"])
            if key not in groups:
                groups[key] = {"first": device, "sizes": dict.fromkeys(("w", "ng", "as", "ad", "ps", "pd"), 0.0)}
                body.append(key)
            sizes = groups[key]["sizes"]
            flipped = device["drain"] != groups[key]["first"]["drain"]
            sizes["w"] += device["sizes"]["w"]
            sizes["ng"] += device["sizes"]["ng"]
            sizes["ad"] += device["sizes"]["as" if flipped else "ad"]
            sizes["as"] += device["sizes"]["ad" if flipped else "as"]
            sizes["pd"] += device["sizes"]["ps" if flipped else "pd"]
            sizes["ps"] += device["sizes"]["pd" if flipped else "ps"]
        elif card[0] == "x":
            body.append(line)
        else:
            raise NetlistError(f"{where}: unknown line {line!r}")
    if state != "tail":
        raise NetlistError("no complete .subckt ... .ends")
    if not groups:
        raise NetlistError("no MOS device")

    lines = head[:]
    for item in body:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        first, sizes = groups[item]["first"], groups[item]["sizes"]
        # as, ad, ps and pd stay Magic's totals, and ng keeps the width of one finger, w/ng, as drawn
        params = [f"w={sizes['w'] * 1e6:.6g}u", f"l={first['sizes']['l'] * 1e6:.6g}u", f"ng={sizes['ng']:.0f}",
                  f"as={sizes['as'] * 1e12:.6g}p", f"ad={sizes['ad'] * 1e12:.6g}p",
                  f"ps={sizes['ps'] * 1e6:.6g}u", f"pd={sizes['pd'] * 1e6:.6g}u"]
        params += [f"{key}={text}" for key, text in first["others"]]
        lines.append(" ".join([first["name"], first["drain"], first["gate"], first["source"], first["bulk"],
                               first["model"]] + params))
    lines += tail
    return "\n".join(lines) + "\n", fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        merged, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    note = f"* fingers merged by layout/merge_fingers.py from {source.name}: {before} MOS devices into {after}\n"
    target.write_text(note + merged)
    print(f"{target}: {before} MOS devices into {after}")


if __name__ == "__main__":
    main()

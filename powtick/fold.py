import re
import sys
from pathlib import Path

AREAS = {"ad": "as", "pd": "ps"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FoldError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise FoldError(f"'{text}' is no number")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def parse_device(line):
    """(name, nodes, model, {parameter: text}) of an X line."""
    words = line.split()
    params, plain = {}, []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise FoldError(f"garbled parameter '{word}' in: {line}")
            params[key.lower()] = value
        elif params:
            raise FoldError(f"a node follows the parameters in: {line}")
        else:
            plain.append(word)
    if len(plain) < 3:
        raise FoldError(f"a device needs two nodes and a model: {line}")
    return words[0], plain[:-1], plain[-1], params


def kind(model):
    model = model.lower()
    if re.search(r"[np]fet_", model):
        return "mos"
    if "res_" in model:
        return "res"
    return "other"


def key_of(nodes, model, params):
    """Devices with equal keys are parallel copies of one device."""
    sizes = tuple(sorted((key, number(value)) for key, value in params.items()
                         if key not in ("m", "mult") and key not in AREAS and key not in AREAS.values()))
    if kind(model) == "mos":
        if len(nodes) != 4:
            raise FoldError(f"a transistor needs four nodes, not {len(nodes)}")
        drain, gate, source, body = nodes
        return model, "mos", gate, body, frozenset((drain, source)), sizes
    if kind(model) == "res":
        return model, "res", frozenset(nodes[:2]), tuple(nodes[2:]), sizes
    return model, "other", tuple(nodes), sizes


# MISMATCH KEYS
# An ngspice m on an X line makes copies that share one mismatch draw, so a group also
# passes its count as mult. In the kit's combined continuous models, which signoff supplies,
# every model that the cells use declares mult on its .subckt line and divides its draw by it:
# - nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt: the threshold draw over sqrt(l*w*mult)
# - res_high_po: the body's draw over sqrt(w*l*mult), the heads' over sqrt(w*mult)
# - cap_mim_m3_1: its one draw over sqrt(wc*lc*mult)
# None of them reads m or mf, and ngspice passes an undeclared mf without a word. The kit's
# older ngspice models divide the MIM's draw by mf instead, so a line with mf was written for
# those models and is refused here.
def copies(params, line):
    if "mf" in params:
        raise FoldError(f"the models divide mismatch by mult, not mf, so the copies' mismatch is unknown: {line}")
    m = number(params.get("m", "1"))
    if "mult" in params and number(params["mult"]) != m:
        raise FoldError(f"m and mult differ, so the copies' mismatch is unknown: {line}")
    if m != int(m) or m < 1:
        raise FoldError(f"m is no whole count: {line}")
    return int(m)


def fold(text):
    """The netlist with each set of parallel copies written once, with m and mult equal to their count."""
    lines = text.splitlines()
    groups, order, out, body = {}, [], [], False
    for line in lines:
        stripped = line.strip()
        first = stripped[:1].upper()
        if not stripped or first == "*":
            out.append(line)
        elif stripped.lower().startswith(".subckt"):
            body = True
            out.append(line)
        elif stripped.lower().startswith(".ends"):
            body = False
            out.append(("devices", None))
            out.append(line)
        elif stripped.startswith(".") and not body:
            out.append(line)
        elif body and first == "X":
            name, nodes, model, params = parse_device(stripped)
            key = key_of(nodes, model, params)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, nodes, model, params, copies(params, stripped)))
        elif body and first in "CR":
            words = stripped.split()
            if len(words) != 4:
                raise FoldError(f"a wire element needs two nodes and a value: {stripped}")
            number(words[3])
            out.append(line)
        else:
            raise FoldError(f"cannot read: {stripped}")
    if body:
        raise FoldError(".subckt has no .ends")
    if not groups:
        raise FoldError("no devices")
    devices = [write(groups[key]) for key in order]
    result = []
    for line in out:
        result.extend(devices if line == ("devices", None) else [line])
    return "\n".join(result) + "\n"


def write(group):
    name, nodes, model, params, _ = group[0]
    count = sum(each[4] for each in group)
    params = {key: value for key, value in params.items() if key not in ("m", "mult")}
    if kind(model) == "mos" and len(group) > 1:
        drain = nodes[0]
        for first, second in AREAS.items():
            near = far = 0.0
            for _, each_nodes, _, each, times in group:
                a, b = number(each.get(first, "0")), number(each.get(second, "0"))
                if each_nodes[0] != drain:
                    a, b = b, a
                near += a * times
                far += b * times
            params[first], params[second] = f"{near / count:.6g}", f"{far / count:.6g}"
    words = [name, *nodes, model, *(f"{key}={value}" for key, value in params.items())]
    if count > 1:
        words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m powtick.fold EXTRACTED FOLDED")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = fold(source.read_text())
    except (OSError, FoldError) as error:
        sys.exit(f"fold: {source}: {error}")
    target.write_text(text)
    before = sum(1 for line in source.read_text().splitlines() if line.strip()[:1].upper() == "X")
    after = sum(1 for line in text.splitlines() if line.strip()[:1].upper() == "X")
    print(f"fold: {before} devices in {source}, {after} in {target}")


if __name__ == "__main__":
    main(sys.argv)

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError("not a number: %s" % text)
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix[:1] in SCALE:
        return value * SCALE[suffix[:1]]
    return value


class Instance:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params

    def um(self, key):
        return self.params[key] * 1e6

    @property
    def fingers(self):
        return int(self.params.get("ng", 1))

    @property
    def finger_width(self):
        return self.um("w") / self.fingers


def read_subckt(path, name):
    """Instances of one .subckt, keyed by instance name in lower case."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    ports = []
    instances = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            inside = True
            ports = [word.lower() for word in words[2:]]
            continue
        if head == ".ends" and inside:
            break
        if not inside:
            continue
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = number(value)
            else:
                positional.append(word.lower())
        if head.startswith("x"):
            model = positional[-1]
            nets = positional[:-1]
        elif head.startswith("c"):
            model = "capacitor"
            nets = positional[:2]
            params["value"] = number(positional[2])
        else:
            model = head[0]
            nets = positional
        instances[head] = Instance(head, nets, model, params)
    if not inside:
        raise KeyError("no subcircuit %s in %s" % (name, path))
    return ports, instances

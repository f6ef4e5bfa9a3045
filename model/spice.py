import os
import re
import subprocess

from measure.waveform import MeasureError

# an echoed figure, "name = value"; meas prints its own results with padding and is not read
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) =(.*)$")
# a failed meas, a missing vector and a stopped transient each print one of these; the operating
# point's fall-back to a transient prints neither
FAILURE = re.compile(r"\berror\b|timestep too small", re.IGNORECASE)


def deck(template, header, netlist, root, parameters):
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasureError(f"{template} is empty")
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    text += [line.replace("$ROOT", root) for line in lines[1:]]
    return "\n".join(text) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.rstrip())
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value.strip())
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: '{value}'")
    return found


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


class Runner:
    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root
        self.runs = []

    def run(self, name, template, **parameters):
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck(os.path.join(self.root, template), self.header, self.netlist, self.root, parameters))
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            done = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            text = handle.read()
        self.runs.append(name)
        if done.returncode != 0:
            raise MeasureError(f"ngspice stopped on {name} with exit code {done.returncode}")
        bad = failures(text)
        if bad:
            raise MeasureError(f"{name}: {bad[0]}")
        return figures(text)

    def table(self, name):
        return os.path.join(self.folder, name)

"""Devices of lna_core from a simulated netlist, flattened and selected by their nets."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .common import MeasurementError

TOP = "lna_core"
TERMINALS = ("d", "g", "s", "b")
KEYS = (*TERMINALS, "model")


@dataclass(frozen=True)
class Device:
    """A leaf device by its instance path below the top cell, lower-case."""

    path: str
    model: str
    terminals: dict[str, str]


def read_subckts(path: Path) -> dict[str, tuple[list[str], list[tuple[int, list[str]]]]]:
    """Ports and element lines of each subcircuit, lower-case, with continuations joined."""
    try:
        text = path.read_text().lower()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None

    # Statements
    statements: list[tuple[int, list[str]]] = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1][1].extend(line[1:].split())
        else:
            statements.append((number, line.split()))

    # Subcircuits
    subckts: dict[str, tuple[list[str], list[tuple[int, list[str]]]]] = {}
    body = None
    for number, tokens in statements:
        if tokens[0] == ".subckt" and len(tokens) > 1:
            body = subckts[tokens[1]] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            body = None
        elif body is not None:
            if tokens[0].startswith("."):
                raise MeasurementError(f"{path}: line {number}: {tokens[0]} in a subcircuit "
                                       "is not read")
            body[1].append((number, tokens))
    return subckts


def flatten(path: str | Path, top: str = TOP) -> list[Device]:
    """Leaf devices of top, each terminal named by its net at the level of top.

    A net inside a child instance that is not one of its ports becomes
    PATH.NET, so it never matches a net of top.
    """
    path = Path(path)
    subckts = read_subckts(path)
    if top not in subckts:
        raise MeasurementError(f"{path}: no .subckt {top}")
    devices: list[Device] = []

    def walk(name: str, prefix: str, nets: dict[str, str], above: tuple[str, ...]) -> None:
        def net(node: str) -> str:
            return nets.get(node, node if not prefix or node == "0" else prefix + node)

        for number, tokens in subckts[name][1]:
            # Primitive elements carry no model, so no role can select them.
            if not tokens[0].startswith("x"):
                continue
            positional = [t for t in tokens[1:] if "=" not in t]
            if len(positional) < 2:
                raise MeasurementError(f"{path}: line {number}: {tokens[0]} has no model")
            model, nodes = positional[-1], positional[:-1]
            where = f"{path}: line {number}: {prefix}{tokens[0]}"

            if model in subckts:
                ports = subckts[model][0]
                if model in above:
                    raise MeasurementError(f"{where}: {model} contains itself")
                if len(ports) != len(nodes):
                    raise MeasurementError(f"{where}: {len(nodes)} nets for the {len(ports)} "
                                           f"ports of {model}")
                walk(model, f"{prefix}{tokens[0]}.", dict(zip(ports, map(net, nodes))),
                     (*above, model))
            elif model.endswith(("nmos", "pmos")):
                if len(nodes) != len(TERMINALS):
                    raise MeasurementError(f"{where}: MOS {model} with {len(nodes)} nets")
                devices.append(Device(prefix + tokens[0], model,
                                      dict(zip(TERMINALS, map(net, nodes)))))
            else:
                devices.append(Device(prefix + tokens[0], model, {}))

    walk(top, "", {}, (top,))
    return devices


def select(devices: list[Device], conditions: list[tuple[str, str]]) -> list[str]:
    """Paths of the devices that meet every (key, value) condition.

    Magic takes drain and source of each finger from the layout, so roles on
    an extracted core should pick MOS fingers by gate and bulk, not by drain.
    """

    def holds(device: Device, key: str, value: str) -> bool:
        if key == "model":
            return device.model == value.lower()
        return device.terminals.get(key) == value.lower()

    return [d.path for d in devices if all(holds(d, k, v) for k, v in conditions)]

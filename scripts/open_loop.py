"""Copies of one subcircuit with some of its nets moved to new ports.

The stability bench breaks a local loop at a gate with open_loop(), since the loop has no port
of its own. The copy is named CELL_open. It gets the port `loop_gate` (the gates alone) and,
where the gates were on an inner net, `loop_drive` (that net) before it. Devices that are broken
together must share their gate net, as the eight units of a tail mirror do. With keep_load, a
copy of each broken device (NAME_load) gets two more ports: `loop_copy`, its gate, which the
bench ties to the driving net while it measures that loop, so that the net keeps the gate's
load, and `loop_load`, its first node, which the bench holds at the level of the broken
device's first node. The copy keeps the device's other nodes, so it suits a device whose source
and body sit on a supply, as the buffer's shunt does. The core-node bench makes inner nets ports
with expose().
"""
import re


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def rename(line, net):
    """The line with the node net renamed to loop_drive; a trailing $ comment is dropped."""
    code = re.split(r"\s\$\s", line)[0]
    return re.sub(rf"(?<![\w.=]){re.escape(net)}(?![\w.=])", "loop_drive", code)


def find_subckt(lines, cell):
    """Index of the .subckt line of CELL and of its .ends; ValueError if either is missing or CELL is twice."""
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} subcircuits named {cell}" if starts else f"no subcircuit {cell}")
    start = starts[0]
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return start, end


def expose(text, cell, nets, name):
    """Return a copy of subcircuit CELL, named NAME, with the inner NETS added to its ports."""
    lines = logical_lines(text)
    start, end = find_subckt(lines, cell)
    head = lines[start].split()
    body = lines[start + 1:end]
    for net in nets:
        if net in head[2:]:
            raise ValueError(f"{net} is already a port of {cell}")
        if not any(net in line.split()[1:] for line in body if not line.lstrip().startswith("*")):
            raise ValueError(f"{cell} has no net {net}")
    return "\n".join([" ".join([head[0], name, *head[2:], *nets]), *body, f".ends {name}", ""])


def gates_between(text, cell, gate, terminal):
    """Names of the MOS devices of CELL whose gate is on GATE and whose drain or source is on TERMINAL.

    In a flat, extracted cell this finds the input units of one OTA, such as OTA1's inn gates
    (gate vo, source xota1_sn), which have no instance name of their own there.
    """
    lines = logical_lines(text)
    start, end = find_subckt(lines, cell)
    found = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"(?i)fet", line) \
                and words[2] == gate and terminal in (words[1], words[3]):
            found.append(words[0])
    if not found:
        raise ValueError(f"{cell} has no device with its gate on {gate} and a drain or source on {terminal}")
    return found


def open_loop(text, cell, devices, gate_index, keep_load=False):
    """Return the text of CELL_open, or raise ValueError. devices is one name or a list of names."""
    if isinstance(devices, str):
        devices = [devices]
    if not devices:
        raise ValueError("no device to open")
    if len({device.lower() for device in devices}) != len(devices):
        raise ValueError(f"a device is named twice in {' '.join(devices)}")
    lines = logical_lines(text)
    start, end = find_subckt(lines, cell)

    body = lines[start + 1:end]
    drives = set()
    loads = []
    for device in devices:
        found = [n for n, line in enumerate(body) if line.split() and line.split()[0].lower() == device.lower()]
        if len(found) != 1:
            raise ValueError(f"{cell} has {len(found)} devices named {device}")
        words = body[found[0]].split()
        if gate_index < 1 or gate_index >= len(words) or "=" in words[gate_index]:
            raise ValueError(f"{device} has no node {gate_index}")
        if words[gate_index] in ("loop_drive", "loop_gate"):
            raise ValueError(f"{device} is already open")
        drives.add(words[gate_index])
        if keep_load:
            if gate_index == 1:
                raise ValueError(f"{device} has its gate on its first node, so no load copy can follow it")
            loads.append([f"{words[0]}_load", "loop_load", *re.split(r"\s\$\s", body[found[0]])[0].split()[2:]])
        words[gate_index] = "loop_gate"
        body[found[0]] = " ".join(words)
    if len(drives) != 1:
        raise ValueError(f"the gates of {' '.join(devices)} are on {len(drives)} nets ({' '.join(sorted(drives))})")
    drive = drives.pop()

    head = lines[start].split()
    head[1] = f"{cell}_open"
    ports = head[2:]
    for words in loads:
        words[gate_index] = "loop_copy"
    body += [" ".join(words) for words in loads]
    if drive in ports:
        # The bench drives the gate from that port, so only the gate moves.
        renamed, added = body, ["loop_gate"]
    else:
        renamed = [line if line.lstrip().startswith("*") else rename(line, drive) for line in body]
        added = ["loop_drive", "loop_gate"]
    added += ["loop_copy", "loop_load"] * bool(loads)
    header = " ".join(head[:2] + ports + added)
    return "\n".join([header, *renamed, f".ends {cell}_open", ""])


"""Ports and directions of a subcircuit in a CDL schematic."""

from pathlib import Path

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class CdlError(Exception):
    pass


def read_pins(cdl_path, cell):
    """Pin directions of one subcircuit from its *.PININFO lines, in port order."""
    path = Path(cdl_path)
    if not path.is_file():
        raise CdlError(f"no CDL file at {path}")

    # join continuation lines
    lines = []
    for raw in path.read_text().splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    ports = None
    directions = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            break
        if keyword == "*.pininfo":
            for entry in words[1:]:
                name, _, letter = entry.rpartition(":")
                if not name or letter.upper() not in DIRECTIONS:
                    raise CdlError(f"{path}: cannot read PININFO entry '{entry}'")
                directions[name] = DIRECTIONS[letter.upper()]
    else:
        if ports is None:
            raise CdlError(f"{path}: no .subckt {cell}")
        raise CdlError(f"{path}: .subckt {cell} has no .ends")

    unknown = sorted(set(directions) - set(ports))
    if unknown:
        raise CdlError(f"{path}: PININFO names {', '.join(unknown)}, not ports of {cell}")
    undirected = [port for port in ports if port not in directions]
    if undirected:
        raise CdlError(f"{path}: ports {', '.join(undirected)} of {cell} have no PININFO direction")
    return {port: directions[port] for port in ports}

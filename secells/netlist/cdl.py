"""Hand-written CDL schematics: parse, check, and derive the netgen/ngspice form.

The CDL (kit style: `M` devices `sg13_lv_nmos`/`sg13_lv_pmos` with w= l=) is the
source; run_lvs.py reads it as is.  netgen and ngspice want the kit's spice form,
where the devices are subcircuit calls (`XM...`).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    pininfo: dict[str, str] = field(default_factory=dict)

    @property
    def nets(self) -> set[str]:
        return {n for dv in self.devices for n in (dv.d, dv.g, dv.s, dv.b)} | set(self.ports)


def _lines(text: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + raw[1:])
        else:
            out.append((no, raw))
    return out


def parse(path: Path | str) -> Subckt:
    """Parse a one-subckt CDL file; raise CdlError naming the file and line on bad input."""
    path = Path(path)
    if not path.exists():
        raise CdlError(f"{path}: no such CDL file")
    sub = None
    ended = False
    for no, line in _lines(path.read_text()):
        s = line.strip()
        if not s:
            continue
        if s.upper().startswith("*.PININFO") and sub:
            for item in s.split()[1:]:
                pin, _, d = item.partition(":")
                sub.pininfo[pin] = d
            continue
        if s.startswith("*"):
            continue
        word = s.split()[0].upper()
        if word == ".SUBCKT":
            parts = s.split()
            if len(parts) < 3:
                raise CdlError(f"{path}:{no}: .SUBCKT needs a name and ports")
            if sub:
                raise CdlError(f"{path}:{no}: one .SUBCKT per file")
            sub = Subckt(parts[1], parts[2:])
        elif word == ".ENDS":
            ended = True
        elif s[0] in "Mm":
            if not sub:
                raise CdlError(f"{path}:{no}: device outside .SUBCKT")
            parts = s.split()
            pos = [p for p in parts[1:] if "=" not in p]
            kw = dict(p.split("=", 1) for p in parts[1:] if "=" in p)
            if len(pos) != 5:
                raise CdlError(f"{path}:{no}: MOS device needs d g s b model: {s!r}")
            if pos[4] not in DEVICES:
                raise CdlError(f"{path}:{no}: device model {pos[4]!r} is not one of {DEVICES}")
            for key in ("w", "l"):
                if key not in {k.lower() for k in kw}:
                    raise CdlError(f"{path}:{no}: device {parts[0]} has no {key}=")
            sub.devices.append(Device(parts[0], *pos[:4], pos[4], {k.lower(): v for k, v in kw.items()}))
        else:
            raise CdlError(f"{path}:{no}: cannot read {s!r} (only .SUBCKT, M devices, .ENDS)")
    if sub is None:
        raise CdlError(f"{path}: no .SUBCKT")
    if not ended:
        raise CdlError(f"{path}: .SUBCKT {sub.name} has no .ENDS")
    if not sub.devices:
        raise CdlError(f"{path}: .SUBCKT {sub.name} has no devices")
    return sub


def to_spice(sub: Subckt) -> str:
    """The kit's spice form: devices as subcircuit calls, as in sg13g2_stdcell.spice."""
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}"]
    for dv in sub.devices:
        params = " ".join(f"{k}={v}" for k, v in dv.params.items() if k in ("w", "l", "m", "ng"))
        lines.append(f"X{dv.name} {dv.d} {dv.g} {dv.s} {dv.b} {dv.model} {params}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

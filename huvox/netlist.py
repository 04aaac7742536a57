"""Write the LVS netlist view of a huvox cell from its Hdl21 schematic.

Usage, from the repo root, with the Hdl21 venv:

    .venv-hdl21/bin/python -m huvox.netlist CELL [--out FILE] [--cells DIR]

`cells/CELL/schematic.py` must define an Hdl21 module bound to the name CELL:
either a module-level `@h.module class CELL` or a generator's result assigned
to CELL.  The module is elaborated and compiled to SG13G2 with ihp-hdl21
(`ihp_hdl21.compile`), netlisted by Hdl21 (`h.netlist(..., fmt="spice")`,
i.e. vlsirtools), and the result is rewritten into the form of the kit's own
netlists ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice), one device a line:

    .subckt CELL A Y VDDL VDDH VSS
    Xp Y A VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
    .ends

Port order is the schematic's port order exactly as the module declares it,
and it must be the plan's (huvox architecture, section 2: every cell has the
ports VDDL, VDDH and VSS): signal inputs, then signal outputs, then VDDL, VDDH,
VSS, each supply an Inout.  A schematic whose ports are in another order, or
that lacks a supply, stops the run with the order it has and the one it needs.
Sub-modules, if any, are written as their own .subckt ahead of their parent.

Devices: only the kit's four MOS kinds are allowed, thin (sg13_lv_nmos,
sg13_lv_pmos) and thick (sg13_hv_nmos, sg13_hv_pmos).  A generic `h.Mos` must
say its family: `h.MosFamily.CORE` for thin, `h.MosFamily.IO` for thick.  Any
other element (resistors, capacitors, ideal elements, ...) stops the run; well
and substrate taps (ntap1, ptap1) are wires to LVS and are not drawn in
schematics.  w and l are written in metres with a 'u' suffix; a w or l without
a unit (e.g. ihp-hdl21's IhpMosParams(w=0.74), which SPICE reads as 0.74 m)
stops the run.

Errors stop the run with a non-zero exit and one line on stderr.
"""

import argparse
import importlib.util
import re
import sys
from decimal import Decimal, InvalidOperation
from io import StringIO
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent

KIT_MOS = {
    "sg13_lv_nmos": "thin",
    "sg13_lv_pmos": "thin",
    "sg13_hv_nmos": "thick",
    "sg13_hv_pmos": "thick",
}

# Largest plausible device w or l, in metres: anything bigger lacks its unit.
MAX_SIZE_M = Decimal("1e-3")

SPICE_SUFFIX = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
SPICE_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE
)


class NetlistError(Exception):
    """A reason to stop, printed as one line."""


def one_line(text):
    return " ".join(str(text).split())


def shown(path):
    """`path` relative to the repo root when inside it, for messages and the header."""
    try:
        return Path(path).resolve().relative_to(REPO).as_posix()
    except ValueError:
        return Path(path).as_posix()


def load_module(cell, cells_dir):
    """Import cells_dir/CELL/schematic.py and return the Hdl21 module bound to CELL."""
    import hdl21 as h

    folder = Path(cells_dir) / cell
    if not folder.is_dir():
        raise NetlistError(f"no cell folder {shown(folder)}")
    src = folder / "schematic.py"
    if not src.is_file():
        raise NetlistError(f"{cell}: no schematic.py in {shown(folder)}")

    name = f"huvox_schematic_{cell}"
    spec = importlib.util.spec_from_file_location(name, src)
    pymod = importlib.util.module_from_spec(spec)
    sys.modules[name] = pymod
    sys.dont_write_bytecode = True  # keep cell folders free of __pycache__
    try:
        spec.loader.exec_module(pymod)
    except Exception as e:
        raise NetlistError(
            f"{cell}: {shown(src)} fails to import: {type(e).__name__}: {e}"
        ) from e

    mod = getattr(pymod, cell, None)
    if mod is None:
        raise NetlistError(f"{cell}: {shown(src)} defines no module named {cell}")
    if not isinstance(mod, h.Module):
        raise NetlistError(
            f"{cell}: {shown(src)} binds {cell} to an object of type {type(mod).__name__}, not an Hdl21 Module"
        )
    if mod.name != cell:
        mod.name = cell  # a generator's result: the subckt is named after the cell
    return mod


def walk(mod, path=()):
    """Yield (path, instance) for every instance below `mod`, depth first, in declaration order."""
    import hdl21 as h

    for inst in mod.instances.values():
        here = path + (inst.name,)
        yield here, inst
        if isinstance(inst.of, h.Module):
            yield from walk(inst.of, here)


SUPPLIES = ("VDDL", "VDDH", "VSS")


def check_ports(cell, mod):
    """The plan's port order: inputs, outputs, then VDDL, VDDH, VSS (each an Inout)."""
    import hdl21 as h

    ports = list(mod.ports.values())
    names = [p.name for p in ports]
    missing = [name for name in SUPPLIES if name not in names]
    if missing:
        raise NetlistError(f"{cell}: has no port {', '.join(missing)}; every cell has the ports VDDL VDDH VSS")
    signals = [p for p in ports if p.name not in SUPPLIES]
    rank = {h.PortDir.INPUT: 0, h.PortDir.OUTPUT: 1}
    for p in signals:
        if p.direction not in rank:
            raise NetlistError(f"{cell}: the signal port {p.name} is {p.direction.name}; a signal is an Input or an Output")
    for name in SUPPLIES:
        if mod.ports[name].direction != h.PortDir.INOUT:
            raise NetlistError(f"{cell}: the supply port {name} is {mod.ports[name].direction.name}, not an Inout")
    wanted = [p.name for p in sorted(signals, key=lambda p: rank[p.direction])] + list(SUPPLIES)
    if names != wanted:
        raise NetlistError(f"{cell}: ports in the order {' '.join(names)}; the plan's order is {' '.join(wanted)} "
                           "(inputs, outputs, VDDL, VDDH, VSS)")


def check_primitives(cell, mod):
    """Before compiling: every primitive must be a Mos that compiles to a kit MOS."""
    import hdl21 as h

    for path, inst in walk(mod):
        of = inst.of
        if not isinstance(of, h.PrimitiveCall):
            continue
        where = f"{cell}: instance {'.'.join(path)}"
        if of.prim is not h.Mos:
            raise NetlistError(
                f"{where} ({of.prim.name} primitive) is neither a thin (sg13_lv_*) "
                "nor a thick (sg13_hv_*) MOS"
            )
        p = of.params
        if p.model is None and p.family not in (h.MosFamily.CORE, h.MosFamily.IO):
            raise NetlistError(
                f"{where} (Mos, family {p.family.name}) is neither thin nor thick: give "
                "family=h.MosFamily.CORE (sg13_lv_*) or family=h.MosFamily.IO (sg13_hv_*)"
            )
        if p.model is None and p.vth != h.MosVth.STD:
            raise NetlistError(
                f"{where} (Mos, vth {p.vth.name}) has no kit device; SG13G2 MOS are vth STD"
            )


def size_m(value, what):
    """A w or l parameter as a Decimal in metres."""
    import hdl21 as h

    if isinstance(value, h.Prefixed):
        return Decimal(value.number).scaleb(value.prefix.value)
    text = value.text if isinstance(value, h.Literal) else str(value)
    m = SPICE_NUMBER.match(text.strip())
    if m is None:
        raise NetlistError(f"{what}={text} is an expression; give a number")
    exponent = SPICE_SUFFIX[m.group(2).lower()] if m.group(2) else 0
    return Decimal(m.group(1)).scaleb(exponent)


def count(value, what):
    """An ng or m parameter as a positive int."""
    import hdl21 as h

    try:
        if isinstance(value, h.Prefixed):
            number = Decimal(value.number).scaleb(value.prefix.value)
        else:
            number = Decimal(value.text if isinstance(value, h.Literal) else str(value))
    except InvalidOperation:
        number = None
    if number is None or number != number.to_integral_value() or number < 1:
        raise NetlistError(f"{what}={value} is not a positive whole number")
    return int(number)


def micro(metres):
    """Decimal metres -> Hdl21 Prefixed in µm, rounded to 1 pm, no trailing zeros."""
    import hdl21 as h

    um = metres.scaleb(6).quantize(Decimal("0.000001"))
    return h.Prefixed(number=Decimal(format(um.normalize(), "f")), prefix=h.Prefix.MICRO)


def check_devices(cell, mod):
    """After compiling: every leaf is a kit MOS with sizes in metres.

    Each device call is rebuilt on ihp-hdl21's one module per kit name, so that
    calls made through ihp_hdl21.primitives and through h.Mos netlist together,
    with w and l rewritten in µm and ng, m as whole numbers."""
    import hdl21 as h
    from ihp_hdl21.pdk_logic import xtors

    kit = {m.name: m for m in xtors.values()}
    for path, inst in walk(mod):
        of = inst.of
        where = f"{cell}: instance {'.'.join(path)}"
        if isinstance(of, h.Module):
            continue
        if isinstance(of, h.PrimitiveCall):
            raise NetlistError(f"{where} ({of.prim.name} primitive) is not a kit device")
        kind = of.module.name
        if kind not in KIT_MOS:
            raise NetlistError(
                f"{where} ({kind}) is neither a thin (sg13_lv_*) nor a thick (sg13_hv_*) MOS"
            )
        ports = [p.name for p in of.module.port_list]
        if ports != ["d", "g", "s", "b"]:
            raise NetlistError(f"{where} ({kind}) has ports {' '.join(ports)}, not d g s b")
        where = f"{where} ({kind})"
        values = {}
        for key in ("w", "l", "ng", "m"):
            if getattr(of.params, key, None) is None:
                raise NetlistError(f"{where} has no {key}")
            values[key] = getattr(of.params, key)
        sizes = {}
        for key in ("w", "l"):
            metres = size_m(values[key], f"{where}: {key}")
            if not Decimal(0) < metres < MAX_SIZE_M:
                raise NetlistError(
                    f"{where}: {key}={format(metres, 'f')} m is not a device size; "
                    f"give w and l in metres, e.g. {key}=0.13*u (u from hdl21.prefix)"
                )
            sizes[key] = micro(metres)
        target = kit[kind]
        inst.of = target(
            target.paramtype(
                w=sizes["w"],
                l=sizes["l"],
                ng=count(values["ng"], f"{where}: ng"),
                m=count(values["m"], f"{where}: m"),
            )
        )


def kit_form(text, cell):
    """Rewrite vlsirtools' SPICE (continuation lines, quoted params, comments)
    into the kit's one-statement-a-line form."""
    statements = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{cell}: unexpected netlister output: {line}")
            statements[-1].extend(line[1:].split())
        else:
            statements.append(line.split())

    out = []
    for tokens in statements:
        head = tokens[0].lower()
        if head == ".subckt":
            out.append(" ".join([".subckt"] + tokens[1:]))
        elif head == ".ends":
            out.append(".ends")
            out.append("")
        elif head.startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = [t.replace("'", "").replace('"', "") for t in tokens[1:] if "=" in t]
            out.append(" ".join(["X" + tokens[0][1:]] + words + params))
        else:
            raise NetlistError(f"{cell}: unexpected netlister output: {' '.join(tokens)}")
    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


def netlist(cell, cells_dir):
    """Return the netlist text of `cell`."""
    import hdl21 as h
    import ihp_hdl21

    mod = load_module(cell, cells_dir)
    try:
        h.elaborate(mod)
    except Exception as e:
        raise NetlistError(f"{cell}: fails to elaborate: {type(e).__name__}: {e}") from e
    check_ports(cell, mod)
    check_primitives(cell, mod)
    try:
        ihp_hdl21.compile(mod)
    except Exception as e:
        raise NetlistError(f"{cell}: fails to compile to SG13G2: {type(e).__name__}: {e}") from e
    check_devices(cell, mod)

    buf = StringIO()
    try:
        h.netlist(mod, buf, fmt="spice")
    except Exception as e:
        raise NetlistError(f"{cell}: fails to netlist: {type(e).__name__}: {e}") from e

    src = shown(Path(cells_dir) / cell / "schematic.py")
    header = (
        f"* netlist/{cell}.spice: generated by huvox.netlist from {src}; "
        "remake with make views\n"
    )
    return header + kit_form(buf.getvalue(), cell)


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m huvox.netlist",
        description="Write the LVS SPICE netlist of a huvox cell from its Hdl21 schematic.",
    )
    ap.add_argument("cell", metavar="CELL", help="cell name, a folder under --cells")
    ap.add_argument("--out", help="output file (default build/views/netlist/CELL.spice)")
    ap.add_argument("--cells", default=str(REPO / "cells"), help="cells folder (default cells)")
    args = ap.parse_args(argv)

    out = Path(args.out) if args.out else REPO / "build" / "views" / "netlist" / f"{args.cell}.spice"
    try:
        text = netlist(args.cell, args.cells)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_bytes(text.encode("utf-8"))
    except NetlistError as e:
        print(f"huvox.netlist: {one_line(e)}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"huvox.netlist: {args.cell}: cannot write {out}: {one_line(e)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

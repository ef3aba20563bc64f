"""Inner-net probes (design review L3): every probe that a bench takes inside the whole IP
(v(xtop.NAME)) names a net of nowla_top, which the drawn core's extracted netlist keeps:
its ports keep their names, while an inner net x1/n becomes x1_n (tests/cases holds a
short extracted-style netlist of that form)."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROBE = re.compile(r"\bxtop\.([A-Za-z0-9_.]+)")
CASE = ROOT / "tests" / "cases" / "extracted_style_core.spice"


def subckt(text, name):
    """(ports, nets on its element lines) of .subckt NAME in a SPICE text"""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == name:
            ports = [p for p in w[2:] if "=" not in p]
            nets = set()
            for body in lines[k + 1:]:
                if body.lower().startswith(".ends"):
                    return ports, nets
                b = body.split()
                if b and b[0][0] in "XxCcRrLlMmVv":
                    nets.update(t for t in b[1:] if "=" not in t)
    raise ValueError(f"no .subckt {name}")


def probes(paths):
    found = {}
    for p in paths:
        for m in PROBE.finditer(p.read_text()):
            found.setdefault(m.group(1), set()).add(p.name)
    return found


def bench_files():
    files = [p for p in (ROOT / "benches").rglob("*") if p.suffix in (".py", ".sp", ".inc")]
    # the DC mismatch deck includes the schematic core itself (its row stays on the schematic),
    # and the sizing record's held-code deck runs on the schematic alone (its own configuration
    # lists no layout: benches/sizing/headroom.py), so both may probe inside the core
    return [p for p in files if p.parent.name not in ("mismatch", "sizing")]


def test_probes_name_nets_of_the_top():
    ports, nets = subckt((ROOT / "cells" / "nowla_top.spice").read_text(), "nowla_top")
    found = probes(bench_files())
    assert found, "no probe found: the pattern no longer matches the benches"
    for name, where in found.items():
        assert "." not in name, f"{name} ({sorted(where)}) reaches inside a cell"
        assert name in nets or name in ports, f"{name} ({sorted(where)}) is no net of nowla_top"


def test_the_extracted_core_keeps_the_schematics_ports():
    """nowla_top connects the core by position: an extracted core with the schematic's
    ports in the schematic's order keeps every net that the benches probe"""
    ext_ports, ext_nets = subckt(CASE.read_text(), "nowla_core")
    sch_ports, _ = subckt((ROOT / "cells" / "nowla_core.spice").read_text(), "nowla_core")
    assert ext_ports == sch_ports
    assert any("_" in n and n.startswith("x") for n in ext_nets)   # the x1_n form is there


def test_an_inner_probe_would_be_caught(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("let a = v(xtop.xcore.xcas.m)\n")
    (name,) = probes([deck])
    assert "." in name
    _, nets = subckt(CASE.read_text(), "nowla_core")
    assert "xcas_m" in nets and "xcas.m" not in nets

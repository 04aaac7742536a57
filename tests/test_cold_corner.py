"""The slow corner cold, ss_m40 (huvox design review, corner review, C1 and C4), in ngspice: a
corner takes its models by process whatever its name; on hu_ulc_1's extraction the operating
point needs the latches' nodeset, a nodeset that sets the opposite state is corrected by the
solve, a latch that holds either state fails, and a floating gate still fails with the nodeset
in place."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from huvox import benches, spice, ulc_benches

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "hu_ulc_1.spice"
CASES_CORNERS = ROOT / "tests" / "cases" / "corners"
CORNERS = CASES_CORNERS / "renamed.toml"


def run(*args):
    return subprocess.run([sys.executable, "-m", "huvox.benches", *args], cwd=ROOT, capture_output=True, text=True,
                          env=benches.outside_signoff(), timeout=900)


def test_a_corner_with_a_new_name_and_a_known_process_runs(tmp_path):
    found = run("loads", "--cell", "hu_lsup_1", "--corner", "chill", "--limits", str(CORNERS), "--cload", "45f",
                "--netlist", str(ROOT / "netlist" / "hu_lsup_1.spice"), "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    assert re.search(r"(?m)^td_ns = \d", found.stdout)
    deck = (tmp_path / "loads.cir").read_text()
    assert "mos_ss" in deck and ".temp -40" in deck


def test_a_corner_with_an_unknown_process_fails_with_its_name(tmp_path):
    found = run("loads", "--cell", "hu_lsup_1", "--corner", "stray", "--limits", str(CORNERS), "--cload", "45f",
                "--netlist", str(ROOT / "netlist" / "hu_lsup_1.spice"), "--dir", str(tmp_path))
    assert found.returncode == 1 and "corner stray's process 'nokit' has no section" in found.stderr
    assert "td_ns" not in found.stdout


def up_mode_deck(tmp_path):
    """A 2 ns run of hu_ulc_1's extraction at ss_m40 from up mode with VIN low, and its state."""
    import argparse

    args = argparse.Namespace(bench="loads", cell="hu_ulc_1", corner="ss_m40", netlist=str(EXTRACTED), dir=str(tmp_path),
                              cload="45f", subckt=None, ports=None, passive_models=False, substrate=None)
    u = benches.setup(args)
    sources = ulc_benches.start(u).sources()
    deck = ulc_benches.ulc_deck(u, "cold start", sources, "45f", ["tran 0.01n 2n 0 0.01n", "wrdata w.txt v(vout)"])
    return u, deck, ulc_benches.run_state(u, sources)


@pytest.mark.skipif(not EXTRACTED.is_file(), reason="needs build/extracted/hu_ulc_1.spice (make extract)")
def test_without_the_nodeset_the_cold_operating_point_fails(tmp_path):
    """The extraction of dae35b6 reached its operating point only by the transient fallback; that
    of d62a0b9 fails dynamic gmin stepping before true gmin stepping ends. Either stops the run."""
    _, deck, state = up_mode_deck(tmp_path)
    assert ".nodeset" not in deck and state
    with pytest.raises(spice.SpiceError, match="only by its transient fallback|gmin stepping failed"):
        spice.run(deck, tmp_path / "none", "t", outputs=["w.txt"])


@pytest.mark.skipif(not EXTRACTED.is_file(), reason="needs build/extracted/hu_ulc_1.spice (make extract)")
def test_the_nodeset_gives_the_state_the_inputs_set(tmp_path):
    _, deck, state = up_mode_deck(tmp_path)
    solved = spice.initial_solution(spice.run(deck, tmp_path / "right", "t", outputs=["w.txt"], state=state))
    assert solved["xdut.upn2"] > 2.9 and solved["xdut.dnn1"] > 2.9 and solved["xdut.u1"] > 2.9 and solved["xdut.d1"] > 1.0
    assert ".nodeset v(xdut.upn2)=3 " in (tmp_path / "right" / "t.cir").read_text()
    assert ".nodeset v(xdut.upn2)=0 " in (tmp_path / "right" / "t_opposite.cir").read_text()


@pytest.mark.skipif(not EXTRACTED.is_file(), reason="needs build/extracted/hu_ulc_1.spice (make extract)")
def test_a_nodeset_of_the_opposite_state_is_corrected_by_the_solve(tmp_path):
    _, deck, state = up_mode_deck(tmp_path)
    opposite = {node: spice.Latch(latch.other, latch.level, latch.within) for node, latch in state.items()}
    assert all(abs(latch.level - latch.other) > 1.0 for latch in state.values())
    solved = spice.initial_solution(spice.run(deck, tmp_path / "wrong", "t", outputs=["w.txt"], state=opposite))
    assert solved["xdut.upn2"] > 2.9 and solved["xdut.upn1"] < 0.1 and solved["xdut.d1"] > 1.0


def test_a_latch_that_the_inputs_leave_undecided_fails(tmp_path):
    """Two inverters in a ring hold either state: each guess is its own operating point, and the
    run says so rather than report the first."""
    state = {"q": spice.Latch(1.08, 0.0, 0.108), "qb": spice.Latch(0.0, 1.08, 0.108)}
    corner = spice.corners()["ss_m40"]
    deck = "\n".join(spice.dut_lines("ring", "\n".join(spice.model_lines(corner)), CASES_CORNERS / "latch.spice",
                                      {"vdd": 1.08, "vss": 0.0}, ["q", "qb", "vdd", "vss"], "latch")
                      + [".control", "tran 0.01n 1n", "wrdata w.txt v(q)", "quit", ".endc",
                         ".end"]) + "\n"
    with pytest.raises(spice.SpiceError, match="depends on the .nodeset: q is at 1.08 V from the guess of 1.08 V "
                                               "and at [0-9.e-]+ V from the guess of 0 V"):
        spice.run(deck, tmp_path, "ring", outputs=["w.txt"], state=state)


@pytest.mark.parametrize("corner", ["tt", "ss_m40"])
def test_a_floating_gate_still_fails_with_the_nodeset(tmp_path, corner):
    """hu_ulc_1's schematic netlist with MPD2's gate moved from D1 onto a net that nothing else touches."""
    text = (ROOT / "netlist" / "hu_ulc_1.spice").read_text()
    assert text.count("XMPD2 D2 D1 VDDL VDDL ") == 1
    floating = tmp_path / "hu_ulc_1_floating_gate.spice"
    floating.write_text(text.replace("XMPD2 D2 D1 VDDL VDDL ", "XMPD2 D2 DFL VDDL VDDL "))
    found = run("loads", "--cell", "hu_ulc_1", "--corner", corner, "--cload", "45f", "--netlist", str(floating),
                "--dir", str(tmp_path / "run"))
    assert found.returncode == 1 and "only by its transient fallback" in found.stderr and "xmpd2" in found.stderr
    assert "td_ns" not in found.stdout

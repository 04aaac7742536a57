"""huvox.spice: which ngspice warnings void a run, and output files that a run must write anew."""
from pathlib import Path

import pytest

from huvox import spice


FALLBACK = """Warning: singular matrix:  check node y
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node y
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def judge(stderr, floats=None, stdout=""):
    spice.judge(stdout, stderr, Path("t.cir"), Path("t.log"), floats)


def test_fallback_on_a_named_node_is_excused():
    judge(FALLBACK, {"y": "three-state output"})


@pytest.mark.parametrize("floats", [None, {}, {"vout": "another node"}])
def test_fallback_on_an_unnamed_node_fails(floats):
    with pytest.raises(spice.SpiceError, match="node y has no DC path"):
        judge(FALLBACK, floats)


def test_fallback_on_two_nodes_needs_both_named():
    text = "Warning: singular matrix:  check node xdut.ng\n" + FALLBACK
    with pytest.raises(spice.SpiceError, match="node xdut.ng has"):
        judge(text, {"y": "three-state output"})
    judge(text, {"y": "three-state output", "xdut.ng": "a stand-in's open gate"})


def test_any_node_excuses_every_named_node_but_not_a_later_error():
    judge("Warning: singular matrix:  check node xdut.ng\n" + FALLBACK, {spice.ANY_NODE: "static figure"})
    with pytest.raises(spice.SpiceError, match="timestep too small"):
        judge(FALLBACK + "Error: timestep too small\n", {spice.ANY_NODE: "static figure"})


def test_fallback_that_names_no_node_fails():
    text = FALLBACK.replace("Warning: singular matrix:  check node y\n", "")
    with pytest.raises(spice.SpiceError, match="did not name"):
        judge(text, {"y": "three-state output"})


def test_error_after_the_fallback_is_never_excused():
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        judge(FALLBACK + "Warning: singular matrix:  check node y\n", {"y": "three-state output"})
    with pytest.raises(spice.SpiceError, match="timestep too small"):
        judge(FALLBACK + "Error: timestep too small\n", {"y": "three-state output"})


def test_error_on_stdout_is_never_excused():
    with pytest.raises(spice.SpiceError, match="stepping failed"):
        judge(FALLBACK, {"y": "three-state output"}, stdout="Warning: source stepping failed\n")


def test_singular_matrix_without_fallback_fails():
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        judge("Warning: singular matrix:  check node y\n", {"y": "three-state output"})


def test_clean_run_passes():
    judge("Note: No compatibility mode selected!\n")


def test_an_output_is_removed_before_the_run_and_must_be_written_again(tmp_path, monkeypatch, stand_in_path):
    monkeypatch.setenv("PATH", stand_in_path)
    (tmp_path / "wave.txt").write_text("0 0\n1 1\n2 2\n")
    with pytest.raises(spice.SpiceError, match="wrote no wave.txt"):
        spice.run("* stand-in\n.end\n", tmp_path, "tran", outputs=["wave.txt"])
    assert not (tmp_path / "wave.txt").exists()

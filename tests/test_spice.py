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


# corners by process, and the latch guesses

CORNERS = Path(__file__).resolve().parent / "cases" / "corners" / "renamed.toml"


def test_a_corner_takes_its_models_by_process_whatever_its_name():
    chill = spice.corners(CORNERS)["chill"]
    lines = spice.model_lines(chill)
    assert [line.split()[-1] for line in lines[:2]] == ["mos_ss", "mos_ss"] and lines[-1] == ".temp -40"
    assert spice.passive_model_lines(chill)[0].endswith("res_wcs")


def test_a_process_the_kit_has_not_fails_with_its_name():
    stray = spice.corners(CORNERS)["stray"]
    with pytest.raises(spice.SpiceError, match="corner stray's process 'nokit' has no section"):
        spice.model_lines(stray)
    with pytest.raises(spice.SpiceError, match="process 'nokit'"):
        spice.passive_model_lines(stray)


SOLVED = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vddh                                         3
xdut.upn2                                 2.71
xdut.upn1                          8.58071e-10
v_vddh#branch                     -3.04494e-08

 Reference value :  0.00000e+00
"""


L = spice.Latch


def test_initial_solution_reads_every_row():
    assert spice.initial_solution(SOLVED) == {"vddh": 3.0, "xdut.upn2": 2.71, "xdut.upn1": 8.58071e-10,
                                              "v_vddh#branch": -3.04494e-08}


@pytest.mark.parametrize("text, words", [
    ("", "no 'Initial Transient Solution' table"),
    (SOLVED.replace("Node ", "Nodes "), "no Node and Voltage columns"),
    (SOLVED.replace("2.71", "2.7x1"), "not a node and a number"),
    (SOLVED.replace("xdut.upn1                          8.58071e-10", "xdut.upn1 8.5 extra"), "not a node and a number"),
    (SOLVED.split("vddh   ")[0], "table is empty"),
])
def test_a_missing_or_garbled_solution_fails(text, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.initial_solution(text)


@pytest.mark.parametrize("second, within, agree", [
    (2.71, 0.0, True), (3.0, 0.2901, True), (3.0, 0.2899, False), (2.42, 0.2901, True), (0.0, 0.3, False)])
def test_two_solutions_agree_within_the_margin(second, within, agree):
    state = {"xdut.upn2": L(3.0, 0.0, within), "xdut.upn1": L(0.0, 3.0, within)}
    first = spice.initial_solution(SOLVED)
    other = {"xdut.upn2": second, "xdut.upn1": first["xdut.upn1"]}
    if agree:
        spice.compare_solutions(first, other, state, Path("t.cir"), Path("t.log"))
    else:
        with pytest.raises(spice.SpiceError, match="depends on the .nodeset: xdut.upn2 is at 2.71 V from the guess of 3 V"):
            spice.compare_solutions(first, other, state, Path("t.cir"), Path("t.log"))
        # the same pair the other way round
        with pytest.raises(spice.SpiceError, match="depends on the .nodeset"):
            spice.compare_solutions(other, first, state, Path("t.cir"), Path("t.log"))


def test_printed_voltages():
    text = "v(xdut.upn2) = 3.000000e+00\nV(xdut.d1) = 1.08e+00\n"
    assert spice.printed_voltages(text, ["xdut.upn2", "xdut.d1"]) == {"xdut.upn2": 3.0, "xdut.d1": 1.08}
    with pytest.raises(spice.SpiceError, match="printed no v\\(xdut.dnn2\\)"):
        spice.printed_voltages(text, ["xdut.dnn2"])
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.printed_voltages("v(xdut.upn2) = high\n", ["xdut.upn2"])


DECK = """* a deck
xdut a b latch
.nodeset v(xdut.q)=1.2 v(xdut.qb)=0
.control
tran 1n 10n
wrdata w.txt v(a)
.endc
.end
"""


def test_the_run_puts_the_nodeset_before_the_control_block():
    deck = DECK.replace(".nodeset v(xdut.q)=1.2 v(xdut.qb)=0\n", "")
    text = spice.with_nodeset(deck, {"xdut.q": L(1.2, 0.0, 0.12), "xdut.qb": L(0.0, 1.2, 0.12)})
    assert text == DECK


@pytest.mark.parametrize("deck", [DECK, DECK.replace(".control", "* control")])
def test_a_deck_that_gives_its_own_nodeset_or_no_control_block_fails(deck):
    with pytest.raises(spice.SpiceError, match="gives no .nodeset of its own and has one .control block"):
        spice.with_nodeset(deck, {"xdut.q": L(1.2, 0.0, 0.12)})


def test_opposite_deck_turns_the_guess_over_and_takes_the_operating_point():
    state = {"xdut.q": L(1.2, 0.0, 0.12), "xdut.qb": L(0.0, 1.2, 0.12)}
    text = spice.opposite_deck(DECK, state)
    assert ".nodeset v(xdut.q)=0 v(xdut.qb)=1.2" in text and "tran" not in text
    assert ".control\nop\nprint v(xdut.q) v(xdut.qb)\nquit\n.endc" in text


@pytest.mark.parametrize("deck", [DECK.replace(".nodeset", "* nodeset"), DECK.replace(".control", "* control"),
                                  DECK + ".nodeset v(xdut.q)=0\n"])
def test_a_deck_without_one_nodeset_and_one_control_block_fails(deck):
    with pytest.raises(spice.SpiceError, match="one .nodeset line and one .control block"):
        spice.opposite_deck(deck, {"xdut.q": L(1.2, 0.0, 0.12)})


def test_nodeset_line():
    state = {"xdut.upn2": L(3.0, 0.0, 0.3), "xdut.d1": L(1.08, 0.0, 0.1)}
    assert spice.nodeset_line(state) == ".nodeset v(xdut.upn2)=3 v(xdut.d1)=1.08"
    assert spice.nodeset_line(state, other=True) == ".nodeset v(xdut.upn2)=0 v(xdut.d1)=0"
    with pytest.raises(spice.SpiceError):
        spice.nodeset_line({})


def test_a_node_missing_from_the_solution_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no node xdut.dnn2"):
        spice.check_state(SOLVED, {"xdut.dnn2": L(0.0, 3.0, 0.3)}, tmp_path / "t.cir", tmp_path / "t.log", tmp_path, "t")


def test_a_guess_with_no_other_level_needs_no_second_solve(tmp_path):
    # the supplies at 0 at time 0: both guesses are 0, and no second deck is written
    spice.check_state(SOLVED, {"xdut.upn2": L(0.0, 0.0, 0.3)}, tmp_path / "t.cir", tmp_path / "t.log", tmp_path, "t")
    assert not list(tmp_path.iterdir())

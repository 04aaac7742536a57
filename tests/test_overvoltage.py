"""Tests of huvox/overvoltage.py (huvox architecture, section 8.4; design review R8).

The pure functions run on synthetic waveforms; the ngspice runs use the small netlists in
tests/cases/overvoltage/ with a tt header written here, and fail (not skip) without ngspice."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huvox import overvoltage as ov
from huvox.benches import read_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "overvoltage"


def case(name):
    return (CASES / name).read_text()


# ---- read_devices ---------------------------------------------------------------------------

def test_reads_kinds_and_nodes_from_each_line():
    devices = ov.read_devices(case("tbuf.spice"), "TBUF")
    assert [d.name for d in devices] == ["X0", "X1", "X2", "X3"]
    assert all(d.thin for d in devices)
    assert devices[0] == ov.Device("X0", "sg13_lv_nmos", "mid", "a", "vss", "vss", True)
    # X1 is continued with '+' after its w
    assert devices[1] == ov.Device("X1", "sg13_lv_pmos", "mid", "a", "vddl", "vddl", True)
    assert devices[3].g == "mid"


def test_subckt_parameters_are_not_ports():
    sub = ov.read_subckt(".subckt c A Y VSS params: w = 1u\n.ends\n", "c")
    assert sub.ports == ("a", "y", "vss") and sub.devices == ()


def test_ports_and_passives():
    sub = ov.read_subckt(case("hv_only.spice"), "hv_only")
    assert sub.ports == ("a", "y", "vddl", "vddh", "vss")
    assert [(d.model, d.thin) for d in sub.devices] == [("sg13_hv_nmos", False), ("sg13_hv_pmos", False)]


def test_reads_the_right_subckt_of_several():
    text = case("tbuf.spice") + case("thin_at_vddh.spice")
    devices = ov.read_devices(text, "thin_at_vddh")
    assert [(d.name, d.s) for d in devices] == [("X0", "vss"), ("X1", "vddh")]


@pytest.mark.parametrize("cell", [
    "few_nodes", "few_nodes_m", "many_nodes", "unknown_model", "param_then_node",
    "cap_no_value", "cap_bad_value", "other_element", "dot_inside", "wrong_ends", "absent_cell",
])
def test_garbled_subckt_fails(cell):
    with pytest.raises(ov.NetlistError):
        ov.read_devices(case("garbled.spice"), cell)


def test_no_ends_fails():
    with pytest.raises(ov.NetlistError, match="no .ends"):
        ov.read_devices(case("no_ends.spice"), "no_ends")


def test_continuation_with_nothing_before_fails():
    with pytest.raises(ov.NetlistError, match="continuation"):
        ov.read_devices(case("leading_plus.spice"), "leading_plus")


def test_netlist_error_is_a_value_error():
    assert issubclass(ov.NetlistError, ValueError)


# ---- hierarchical netlists (the kit's sg13g2_io.spi) ------------------------------------------

def test_reads_thin_devices_through_instances_with_their_hierarchical_nodes():
    sub = ov.read_subckt(case("hier_down.spice"), "hier_down")
    assert sub.ports == ("vdd", "vss", "iovdd", "iovss", "pad", "core")
    thin = [d for d in sub.devices if d.thin]
    assert [d.name for d in thin] == ["Xlv.Xinv1.Xn", "Xlv.Xinv1.Xp", "Xlv.Xinv2.Xn", "Xlv.Xinv2.Xp",
                                      "Xlv.Xinv3.Xn", "Xlv.Xinv3.Xp"]
    # a port of an instance takes its parent's node; a node of its own takes the instance path
    assert thin[0] == ov.Device("Xlv.Xinv1.Xn", "sg13_lv_nmos", "xlv.mid", "padres_n", "xlv.xinv1.s1", "vss", True)
    assert thin[5] == ov.Device("Xlv.Xinv3.Xp", "sg13_lv_pmos", "core", "xlv.ob", "vdd", "vdd", True)
    # the rppd, the diodes and the empty guard rings hold no MOS; the thick inverter is the cell's own
    assert [d.name for d in sub.devices if not d.thin] == ["Xn_hvinv", "Xp_hvinv"]


def test_saves_the_hierarchical_vectors():
    sub = ov.read_subckt(case("hier_down.spice"), "hier_down")
    assert ov.saved_nodes(sub) == {
        "core": "v(core)", "padres_n": "v(xdut.padres_n)", "vdd": "v(vdd)", "vss": "v(vss)",
        "xlv.mid": "v(xdut.xlv.mid)", "xlv.ob": "v(xdut.xlv.ob)", "xlv.xinv1.s1": "v(xdut.xlv.xinv1.s1)",
        "xlv.xinv2.s1": "v(xdut.xlv.xinv2.s1)", "xlv.xinv3.s1": "v(xdut.xlv.xinv3.s1)"}


def test_ground_and_global_nodes_keep_their_names_inside_instances():
    text = (".global vbias\n.subckt inner i o\nXn o i gnd vbias sg13_lv_nmos w=1u l=0.13u\nXp o i s1 0 sg13_lv_pmos\n.ends\n"
            ".subckt outer a y\nXi a y inner\n.ends\n")
    sub = ov.read_subckt(text, "outer", ["sub!"])
    assert sub.devices[0] == ov.Device("Xi.Xn", "sg13_lv_nmos", "y", "a", "0", "vbias", True)
    assert sub.devices[1].s == "xi.s1" and sub.devices[1].b == "0"
    assert sub.globals == ("sub!", "vbias")
    assert ov.saved_nodes(sub)["vbias"] == "v(vbias)" and ov.saved_nodes(sub)["xi.s1"] == "v(xdut.xi.s1)"
    assert ov.global_nodes(".global sub! 0\n.lib x.lib tt\n") == {"sub!"}


def test_reads_the_kits_level_down():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    sub = ov.read_subckt(kit.read_text(), "sg13g2_LevelDown")
    assert sub.ports == ("vdd", "vss", "iovdd", "iovss", "pad", "core")
    assert [(d.name, d.thin) for d in sub.devices] == [("Xn_hvinv", False), ("Xp_hvinv", False),
                                                       ("Xn_lvinv", True), ("Xp_lvinv", True)]
    # the kit's pad cell holds the same converter one level down
    sub = ov.read_subckt(kit.read_text(), "sg13g2_IOPadIn")
    assert ov.saved_nodes(sub) == {"p2c": "v(p2c)", "vdd": "v(vdd)", "vss": "v(vss)",
                                   "xleveldown.padres_n": "v(xdut.xleveldown.padres_n)"}


@pytest.mark.parametrize("cell, words", [("hg_few_ports", "3 nodes for the 4 ports of hg_inv"),
                                         ("hg_unknown", "'hg_nokit_inv' is neither"),
                                         ("hg_loop_a", "holds itself"),
                                         ("hg_deep_garbled", "too few nodes")])
def test_garbled_hierarchy_fails(cell, words):
    with pytest.raises(ov.NetlistError, match=words):
        ov.read_devices(case("hier_garbled.spice"), cell)


# ---- stress ---------------------------------------------------------------------------------

N = ov.Device("XN", "sg13_lv_nmos", "y", "a", "vss", "vss", True)
P = ov.Device("XP", "sg13_lv_pmos", "y", "a", "vddl", "vddl", True)
H = ov.Device("XH", "sg13_hv_pmos", "n1", "a", "vddh", "vddh", False)


def waves(t, **nodes):
    return {k: np.broadcast_to(np.asarray(v, float), t.shape).copy() for k, v in nodes.items()}


XN = ov.Device("XN", "sg13_lv_nmos", "dn", "gn", "vss", "vss", True)
XP = ov.Device("XP", "sg13_lv_pmos", "dp", "gp", "vddl", "nw", True)


@pytest.mark.parametrize("order", [(XN, XP), (XP, XN)])
def test_worst_of_two_unequal_devices_in_both_orders(order):
    t = np.linspace(0, 10e-9, 101)
    v = waves(t, vss=0.0, vddl=1.2, nw=1.15, dn=0.0, gn=0.0, dp=1.0, gp=0.0)
    v["dn"][40], v["gn"][40] = 1.27, 0.5   # XN at 4 ns: |Vds| 1.27, |Vgd| 0.77, |Vgs| = |Vgb| 0.5
    v["gp"][70] = -0.1                     # XP at 7 ns: |Vgs| 1.30, |Vgb| 1.25, |Vgd| 1.10
    table, worst = ov.stress(t, v, order)
    assert (worst.device.name, worst.pair) == ("XP", "gs")
    assert worst.value == pytest.approx(1.30)
    assert worst.time == pytest.approx(7e-9)
    assert table["XN"]["ds"] == pytest.approx((1.27, 4e-9))
    assert table["XP"]["gb"] == pytest.approx((1.25, 7e-9))


def test_thick_device_and_ground_node():
    t = np.linspace(0, 1e-9, 11)
    g = ov.Device("XG", "sg13_lv_nmos", "y", "a", "0", "0", True)
    v = waves(t, vddh=3.3, n1=0.0, a=1.1, y=0.0)
    _, worst = ov.stress(t, v, [H, g])
    assert worst.device.name == "XG" and worst.value == pytest.approx(1.1)


@pytest.mark.parametrize("bad", ["missing", "nan", "short"])
def test_stress_fails_on_bad_waveforms(bad):
    t = np.linspace(0, 1e-9, 11)
    v = waves(t, vss=0.0, vddl=1.2, a=0.0, y=1.2)
    if bad == "missing":
        del v["y"]
    elif bad == "nan":
        v["y"][3] = np.nan
    else:
        v["y"] = v["y"][:5]
    with pytest.raises(ov.RunError):
        ov.stress(t, v, [N])


def test_stress_with_no_thin_device_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ov.RunError):
        ov.stress(t, waves(t, vddh=3.3, n1=0.0, a=0.0), [H])


# ---- settled against transient (review R8) ----------------------------------------------------

HOLD = 20e-9


def spike_waves():
    """Three holds of 20 ns, 1 ps samples: y at 1.20 V, with a 20 ps spike to 1.40 V at 20.01 ns."""
    t = np.linspace(0, 3 * HOLD, 60001)
    v = waves(t, vss=0.0, vddl=1.2, a=1.2, y=1.2)
    v["y"][(t >= 20.01e-9) & (t <= 20.03e-9)] = 1.40
    return t, v


def test_spike_shows_in_max_not_in_settled():
    t, v = spike_waves()
    _, worst = ov.stress(t, v, [N, P])
    calm = ov.settled(t, v, [N, P], HOLD, 3)
    assert worst.value == pytest.approx(1.40) and worst.device.name == "XN" and worst.pair == "ds"
    assert 20.01e-9 <= worst.time <= 20.03e-9
    assert calm.value == pytest.approx(1.20)


@pytest.mark.parametrize("at, counted", [(0.899, False), (0.901, True)])
def test_settled_window_edge(at, counted):
    t, v = spike_waves()
    v["y"][np.argmin(abs(t - (1 + at) * HOLD))] = 1.30      # in the second hold
    calm = ov.settled(t, v, [N], HOLD, 3)
    assert calm.value == pytest.approx(1.30 if counted else 1.20)


@pytest.mark.parametrize("first, second", [(1.25, 1.21), (1.21, 1.25)])
def test_settled_picks_the_worst_hold_in_both_orders(first, second):
    t = np.linspace(0, 2 * HOLD, 4001)
    v = waves(t, vss=0.0, vddl=1.2, a=0.0, y=0.0)
    v["y"][t < HOLD] = first
    v["y"][t >= HOLD] = second
    calm = ov.settled(t, v, [N], HOLD, 2)
    assert calm.value == pytest.approx(1.25)
    assert (calm.time < HOLD) == (first > second)


def test_settled_with_no_sample_in_a_window_fails():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ov.RunError):
        ov.settled(t, waves(t, vss=0.0, vddl=1.2, a=0.0, y=1.2), [N], HOLD, 1)


# ---- verdict --------------------------------------------------------------------------------

@pytest.mark.parametrize("value, ok", [(1.33, False), (1.31, True), (1.32, True), (3.3, False)])
def test_verdict(value, ok):
    assert ov.verdict(value) is ok


def test_verdict_on_nan_fails():
    with pytest.raises(ValueError):
        ov.verdict(float("nan"))


# ---- stimulus, deck and wrdata ------------------------------------------------------------

def test_pwl_ramps_at_each_hold():
    assert ov.pwl([0, 1.2, 0], 20e-9, 50e-12) == "0 0 2e-08 0 2.005e-08 1.2 4e-08 1.2 4.005e-08 0"


def test_vectors_forms():
    levels = {"vin": 1.2, "s1": 1.2, "s0": 1.0}
    inputs = ["vin", "s1", "s0"]
    got = ov.parse_vectors(["VIN=1,S1=0,S0=1", "vin=3.3v s1=1 s0=0", "101"], inputs, levels)
    assert got == [{"vin": 1.2, "s1": 0.0, "s0": 1.0}, {"vin": 3.3, "s1": 1.2, "s0": 0.0},
                   {"vin": 1.2, "s1": 0.0, "s0": 1.0}]


@pytest.mark.parametrize("bad", ["VIN=1,S1=0", "VIN=1,S1=0,S0=2", "VIN=1,S1=0,S0=1,S0=0", "10", "VIN=1,S1,S0=1"])
def test_bad_vectors_fail(bad):
    with pytest.raises(ValueError):
        ov.parse_vectors([bad], ["vin", "s1", "s0"], {"vin": 1.2, "s1": 1.2, "s0": 1.2})


def test_deck(tmp_path):
    sub = ov.read_subckt(case("tbuf.spice"), "tbuf")
    header = tmp_path / "h.spice"
    header.write_text(".temp 25\n")
    states = ov.parse_vectors(["A=0", "A=1"], ["a"], {"a": 1.2})
    text = ov.deck(sub, "n.spice", header, {"vddl": 1.2, "vss": 0.0}, states, 20e-9, 50e-12, 4000, {}, "o.data")
    assert "xdut a y vddl vss tbuf" in text
    assert "save v(a) v(mid) v(vddl) v(vss) v(y)" not in text
    assert "save v(a) v(xdut.mid) v(vddl) v(vss) v(y)" in text
    assert "tran 1e-11 4e-08 0 1e-11" in text
    assert ".option seed=1" in text
    header.write_text(".option seed=1\n")
    assert ".option seed" not in ov.deck(sub, "n.spice", header, {}, states, 20e-9, 50e-12, 4000, {}, "o")


def write_data(path, rows, names=("v(a)", "v(y)")):
    path.write_text(" ".join(("time",) + names) + "\n" + "\n".join(" ".join(map(str, r)) for r in rows) + "\n")


def test_read_wrdata(tmp_path):
    # 10 steps asked: 10 rows up to the stop time are enough
    write_data(tmp_path / "d", [(i * 10e-9 / 9, 0.0, 1.2) for i in range(10)])
    t, v = ov.read_wrdata(tmp_path / "d", ["v(a)", "v(y)"], 10e-9, 10)
    assert len(t) == 10 and v["v(y)"][5] == 1.2


@pytest.mark.parametrize("bad", ["missing", "short", "early", "nan", "header", "text", "columns", "empty"])
def test_bad_wrdata_fails(tmp_path, bad):
    rows = [(i * 10e-9 / 9, 0.0, 1.2) for i in range(10)]
    names = ("v(a)", "v(y)")
    if bad == "short":
        rows = [(i * 10e-9 / 8, 0.0, 1.2) for i in range(9)]     # one row fewer than the steps
    elif bad == "early":
        rows = [(i * 9.99e-9 / 9, 0.0, 1.2) for i in range(10)]  # stops 10 ps before the end
    elif bad == "nan":
        rows[4] = (4e-9, "nan", 1.2)
    elif bad == "header":
        names = ("v(a)", "v(z)")
    elif bad == "text":
        rows[4] = (4e-9, "oops", 1.2)
    elif bad == "columns":
        rows[4] = (4e-9, 0.0)
    elif bad == "empty":
        rows = []
    if bad != "missing":
        write_data(tmp_path / "d", rows, names)
    with pytest.raises(ov.RunError):
        ov.read_wrdata(tmp_path / "d", ["v(a)", "v(y)"], 10e-9, 10)


# ---- the command --------------------------------------------------------------------------

@pytest.fixture
def header(tmp_path):
    """A tt header such as signoff passes as $SIGNOFF_HEADER."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = tmp_path / "header.spice"
    path.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerMOShv.lib mos_tt\n"
                    ".option seed=1\n.temp 25\n.param vdd=1.2\n.param vddh=3.3\n")
    return path


def run(netlist, cell, header, workdir, *extra, supplies=("VDDL=1.2", "VSS=0"), vectors=("A=0", "A=1", "A=0"),
        inputs="A", hold_ns="5", points="2000", env=None):
    args = [sys.executable, "-m", "huvox.overvoltage", "--netlist", str(netlist), "--cell", cell,
            "--header", str(header), "--inputs", inputs, "--vectors", *vectors,
            "--hold-ns", hold_ns, "--slew-ps", "50", "--points", points, "--workdir", str(workdir)]
    for s in supplies:
        args += ["--supply", s]
    return subprocess.run(args + list(extra), cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)


figures = read_figures


def test_missing_netlist_fails(header, tmp_path):
    done = run(CASES / "absent.spice", "tbuf", header, tmp_path / "w")
    assert done.returncode == 2 and done.stdout == "" and "no netlist" in done.stderr


def test_missing_header_fails(tmp_path):
    done = run(CASES / "tbuf.spice", "tbuf", tmp_path / "absent.spice", tmp_path / "w")
    assert done.returncode == 2 and done.stdout == "" and "no header" in done.stderr


def test_garbled_netlist_fails(header, tmp_path):
    done = run(CASES / "garbled.spice", "few_nodes", header, tmp_path / "w")
    assert done.returncode != 0 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and "too few nodes" in done.stderr


def test_no_thin_device_stops_with_3(header, tmp_path):
    done = run(CASES / "hv_only.spice", "hv_only", header, tmp_path / "w",
               supplies=("VDDL=1.2", "VDDH=3.3", "VSS=0"))
    assert done.returncode == 3 and done.stdout == ""
    assert done.stderr.strip() == "no thin device in hv_only: nothing for the stress check to measure"


def test_input_that_is_no_port_fails(header, tmp_path):
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w", "--supply", "VDDH=3.3")
    assert done.returncode == 2 and done.stdout == "" and "not a port" in done.stderr


@pytest.mark.parametrize("extra", [("--slew-ps", "4501"), ("--hold-ns", "soon"), ("--level", "Y=1.0"), ("--points", "9"),
                                   ("--supply", "VDDL=high"), ("--load", "Y=lots")])
def test_bad_arguments_fail(header, tmp_path, extra):
    # hold 5 ns: a ramp of 4.501 ns ends past 90 % of the hold, where the settled window starts
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w", *extra)
    assert done.returncode == 2 and done.stdout == "" and done.stderr.startswith("overvoltage: ")


@pytest.mark.parametrize("extra, words", [
    (("--nodeset", "mid=1.2/0"), "--nodeset needs --nodeset-within"),
    (("--nodeset", "mid=1.2/0", "--nodeset-within", "0"), "--nodeset needs --nodeset-within"),
    (("--nodeset", "nowhere=1.2/0", "--nodeset-within", "0.1"), "tbuf has no node nowhere"),
    (("--nodeset", "mid=high/0", "--nodeset-within", "0.1"), "not two numbers of volts"),
    (("--nodeset", "mid=1.2", "--nodeset-within", "0.1"), "not two numbers of volts"),
    (("--nodeset", "mid=nan/0", "--nodeset-within", "0.1"), "not two numbers of volts"),
    (("--nodeset", "mid", "--nodeset-within", "0.1"), "is not PIN=VALUE"),
])
def test_bad_nodesets_fail(header, tmp_path, extra, words):
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w", *extra)
    assert done.returncode == 2 and done.stdout == "" and words in done.stderr


@pytest.mark.parametrize("guess", ["1.2/0", "0/1.2"])
def test_a_nodeset_goes_into_the_deck_and_both_guesses_solve_alike(header, tmp_path, guess):
    need_ngspice()
    # A = 0 at the first vector: Mid sits at VDDL whichever the guess
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w", "--nodeset", f"mid={guess}", "--nodeset-within", "0.12")
    assert done.returncode == 0, done.stderr
    first, other = guess.split("/")
    assert f".nodeset v(xdut.mid)={first}" in (tmp_path / "w" / "overvoltage.cir").read_text()
    assert f".nodeset v(xdut.mid)={other}" in (tmp_path / "w" / "overvoltage_opposite.cir").read_text()


@pytest.fixture
def kit_header(tmp_path):
    """A tt header for the kit's IO netlists: the MOS, resistor and diode sections and the kit's
    substrate sub! made global at 0 V (huvox.spice and huvox.benches, as the kit row runs)."""
    from huvox import benches, spice
    corner = spice.corners()["tt"]
    path = tmp_path / "kit_header.spice"
    path.write_text("\n".join(spice.model_lines(corner) + spice.passive_model_lines(corner)
                              + benches.substrate_lines("sub!")) + "\n")
    return path


def need_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it"


def test_thin_buffer_at_tt(header, tmp_path):
    need_ngspice()
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert set(got) == {"lv_max_v", "lv_settled_v", "lv_thin_devices"}
    assert got["lv_settled_v"] == pytest.approx(1.2, abs=0.02)
    assert got["lv_max_v"] >= got["lv_settled_v"]
    assert got["lv_thin_devices"] == 4
    assert [line for line in done.stdout.splitlines() if line.startswith("# worst X")]
    assert "v(xdut.mid)" in (tmp_path / "w" / "overvoltage.cir").read_text()


def test_earlier_runs_file_is_not_read_again(header, tmp_path, stand_in_path):
    need_ngspice()
    assert run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w").returncode == 0
    assert (tmp_path / "w" / "overvoltage.data").is_file()
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w", env={**os.environ, "PATH": stand_in_path})
    assert done.returncode == 1 and done.stdout == "" and "wrote no overvoltage.data" in done.stderr


@pytest.mark.xfail(strict=True, reason="the unloaded thin buffer's transient maximum is over the "
                   "limit: it printed lv_max_v = 1.3416 at tt with 50 ps input ramps")
def test_thin_buffer_at_tt_transient_within_limit(header, tmp_path):
    need_ngspice()
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w")
    assert done.returncode == 0, done.stderr
    assert ov.verdict(figures(done.stdout)["lv_max_v"])


def test_thin_device_across_vddh_fails_the_verdict(header, tmp_path):
    need_ngspice()
    done = run(CASES / "thin_at_vddh.spice", "thin_at_vddh", header, tmp_path / "w",
               supplies=("VDDL=1.2", "VDDH=3.3", "VSS=0"))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["lv_max_v"] == pytest.approx(3.3, abs=0.05)
    assert got["lv_settled_v"] == pytest.approx(3.3, abs=0.05)
    assert not ov.verdict(got["lv_max_v"])
    assert "X1 sg13_lv_pmos" in done.stdout and "1.32 V: over" in done.stdout


def test_levels_per_pin_and_bit_vectors(header, tmp_path):
    need_ngspice()
    done = run(CASES / "two_levels.spice", "two_levels", header, tmp_path / "w", "--level", "A=0.7",
               vectors=("00", "A=1,B=0", "00"), inputs="A,B", hold_ns="2", points="400")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["lv_settled_v"] == pytest.approx(0.7, abs=0.005)
    assert "X0 sg13_lv_nmos" in done.stdout.split("settled worst")[1]


def test_a_supply_driven_as_an_input(header, tmp_path):
    need_ngspice()
    vectors = ("A=0v,VDDL=0v", "A=0v,VDDL=1.2v", "A=0v,VDDL=0.8v")
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w", "--level", "A=1.2", "--level", "VDDL=1.2",
               supplies=("VSS=0",), vectors=vectors, inputs="A,VDDL", hold_ns="2", points="400")
    assert done.returncode == 0, done.stderr
    assert "v_vddl vddl 0 pwl(0 0 2e-09 0 " in (tmp_path / "w" / "overvoltage.cir").read_text()
    assert figures(done.stdout)["lv_settled_v"] == pytest.approx(1.2, abs=0.02)  # the second vector's VDDL
    done = run(CASES / "tbuf.spice", "tbuf", header, tmp_path / "w", "--level", "A=1.2",
               supplies=("VSS=0",), vectors=vectors, inputs="A,VDDL", hold_ns="2", points="400")
    assert done.returncode == 2 and done.stdout == "" and "no --level" in done.stderr


def test_ngspice_error_fails(tmp_path):
    need_ngspice()
    bad = tmp_path / "bad_header.spice"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    bad.write_text(f".lib {models}/cornerMOSlv.lib mos_nosuch\n")
    done = run(CASES / "tbuf.spice", "tbuf", bad, tmp_path / "w")
    assert done.returncode == 1 and done.stdout == ""
    assert "ngspice failed" in done.stderr and len(done.stderr.strip().splitlines()) == 1


def test_hierarchical_cell_at_tt(kit_header, tmp_path):
    need_ngspice()
    done = run(CASES / "hier_down.spice", "hier_down_sim", kit_header, tmp_path / "w", "--level", "pad=3.3",
               supplies=("vdd=1.2", "vss=0", "iovdd=3.3", "iovss=0"), vectors=("pad=0", "pad=1", "pad=0"), inputs="pad")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["lv_thin_devices"] == 6
    assert got["lv_settled_v"] == pytest.approx(1.2, abs=0.02)  # every thin device between vdd and vss
    assert "v(xdut.xlv.xinv1.s1)" in (tmp_path / "w" / "overvoltage.cir").read_text()
    header = (tmp_path / "w" / "overvoltage.data").read_text().split("\n")[0].split()
    assert "v(xdut.xlv.mid)" in header and "v(xdut.xlv.xinv3.s1)" in header

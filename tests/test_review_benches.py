"""benches/review/run.sh, the second review's decks: every way a run can fail makes it fail."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("case1_down_entry", "case2_enable_powerup", "case3_cross_domain_inputs")


def setup(tmp_path, ngspice_body):
    """A copy of run.sh beside empty decks, a stand-in kit root and a stand-in ngspice."""
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(ROOT / "benches" / "review" / "run.sh", benches / "run.sh")
    for deck in DECKS:
        (benches / f"{deck}.cir").write_text("* stand-in deck\n.end\n")
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/usr/bin/env bash\n" + ngspice_body)
    (tools / "ngspice").chmod(0o755)
    env = {"PATH": f"{tools}:{os.environ['PATH']}", "PDK_ROOT": str(tmp_path / "pdk")}
    return benches / "run.sh", env


def run(script, env):
    return subprocess.run(["bash", str(script)], env=env, capture_output=True, text=True)


def test_figures_pass_through(tmp_path):
    script, env = setup(tmp_path, 'echo "case1_x = 1.5"\n')
    done = run(script, env)
    assert done.returncode == 0 and done.stdout.count("case1_x = 1.5") == 3


@pytest.mark.parametrize("body, why", [
    ("exit 1\n", "ngspice failed"),
    ("exit 0\n", "printed no figures"),
    ('echo "Error: Could not find library file cornerMOSlv.lib"; echo "case1_x = 1"\n', "errors in"),
    ('echo "doAnalyses: TRAN:  Timestep too small"; echo "case1_x = 1"\n', "errors in"),
])
def test_a_failed_run_fails(tmp_path, body, why):
    script, env = setup(tmp_path, body)
    done = run(script, env)
    assert done.returncode != 0 and why in done.stderr


def test_no_kit_root_fails(tmp_path):
    script, env = setup(tmp_path, 'echo "case1_x = 1"\n')
    del env["PDK_ROOT"]
    assert run(script, env).returncode != 0
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    assert run(script, env).returncode != 0

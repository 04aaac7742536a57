"""The block flow on a copy: the power grid's Metal2 stays in hu_tap, and straps moved off the
tap columns are caught (tests/faults/pdn_off_tap.patch)."""
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

FAULT = ROOT / "tests" / "faults" / "pdn_off_tap.patch"
MAKEFILE = (ROOT / "Makefile").read_text()


def make_variable(name):
    value = re.search(rf"^{name} := (.*)$", MAKEFILE, re.M)[1]
    return re.sub(r"\$\((\w+)\)", lambda reference: make_variable(reference[1]), value)


CELLS = make_variable("BLOCK_CELLS")


def flow(folder, patch=None):
    (folder / "block").mkdir()
    (folder / "build" / "block").mkdir(parents=True)
    for name in ("flow.tcl", "huvox_demo.v"):
        (folder / "block" / name).write_text((ROOT / "block" / name).read_text())
    (folder / "lef").symlink_to(ROOT / "lef")
    if patch:
        subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True)
    routed = subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=folder,
                            env={**os.environ, "HUVOX_CELLS": CELLS}, capture_output=True, text=True)
    assert routed.returncode == 0, routed.stdout[-2000:] + routed.stderr[-2000:]
    return subprocess.run([sys.executable, "-m", "huvox.block", "pdn", str(folder / "build/block/pdn_metal2.txt")],
                          cwd=ROOT, capture_output=True, text=True)


def test_power_grid_metal2_only_in_taps(tmp_path):
    judged = flow(tmp_path)
    assert judged.returncode == 0, judged.stderr


def test_straps_off_the_tap_columns_are_caught(tmp_path):
    judged = flow(tmp_path, FAULT)
    assert judged.returncode == 1
    # the straps land on whichever row cell the placer put beside hu_tap, never on hu_tap
    assert re.search(r"lies over \S+ \((hu_lsup_1|hu_lsdn_1|hu_ulc_1)\)", judged.stderr), judged.stderr
    assert "(hu_tap)" not in judged.stderr

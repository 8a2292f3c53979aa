import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import loop_margin
from measure.stability import read_loop

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).resolve().parents[1] / "benches" / "loop_margin.py"

# forward gain and return ratio of the two runs in loop_two_pole_forward.cir
KNOWN = {1: (-1000.0, 500.0), 2: (-250.0, 125.0)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("forward")
    shutil.copy(CASES / "loop_two_pole_forward.cir", folder)
    subprocess.run(["ngspice", "-b", "loop_two_pole_forward.cir"], cwd=folder, capture_output=True, check=True)
    return folder


def bench_folder(runs, target, first, second):
    """A run folder of an OTA loop bench with run `first` as phase 1 and `second` as phase 2."""
    for phase, case in ((1, first), (2, second)):
        for kind in ("dm", "cm"):
            for run in ("v", "i"):
                shutil.copy(runs / f"forward_{case}_{run}.txt", target / f"loop_{kind}_p{phase}_{run}.txt")
    return target


@pytest.mark.parametrize("case", [1, 2])
def test_forward_gain_of_known_loop(runs, case):
    forward_gain, loop_gain = KNOWN[case]
    frequency, gain, forward = read_loop(runs / f"forward_{case}")
    assert frequency[0] == pytest.approx(1)
    # inverting forward path, so the sign of vo/vx is negative where the return ratio is positive
    assert forward[0].real == pytest.approx(forward_gain, rel=1e-4)
    assert abs(forward[0].imag) < 2e-3 * abs(forward_gain)
    assert gain[0].real == pytest.approx(loop_gain, rel=1e-4)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_post_takes_the_lower_gains(runs, tmp_path, first, second):
    figures, report = loop_margin.loop_figures(bench_folder(runs, tmp_path, first, second))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(250), abs=0.01)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(125), abs=0.01)
    assert "forward 60.0 dB, loop 54.0 dB" in "\n".join(report)


def test_post_forward_gain_is_twice_the_loop_gain(runs, tmp_path):
    figures, _ = loop_margin.loop_figures(bench_folder(runs, tmp_path, 1, 1))
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)


def test_post_prints_both_gains(runs, tmp_path):
    bench_folder(runs, tmp_path, 1, 2)
    result = subprocess.run([sys.executable, str(POST)], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["dc_gain_db"]) == pytest.approx(47.96, abs=0.01)
    assert float(printed["loop_gain_db"]) == pytest.approx(41.94, abs=0.01)


def test_post_fails_on_garbled_output(runs, tmp_path):
    bench_folder(runs, tmp_path, 1, 2)
    path = tmp_path / "loop_dm_p2_v.txt"
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[5] = "x"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        loop_margin.loop_figures(tmp_path)


def test_post_fails_without_output(runs, tmp_path):
    bench_folder(runs, tmp_path, 1, 2)
    shutil.copy(CASES / "loop_two_pole.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_two_pole.cir"], cwd=tmp_path, capture_output=True, check=True)
    shutil.copy(tmp_path / "loop_v.txt", tmp_path / "loop_dm_p1_v.txt")
    shutil.copy(tmp_path / "loop_i.txt", tmp_path / "loop_dm_p1_i.txt")
    with pytest.raises(ValueError, match="vo"):
        loop_margin.loop_figures(tmp_path)
    assert np.isfinite(read_loop(tmp_path / "loop_dm_p2")[2][0])

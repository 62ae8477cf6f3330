import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pipit_tcam.sim.snm import SnmError, butterfly_lobes, cell_snm, load_curve, main, read_snm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
MV = 1e-3


def lobes(tag):
    return butterfly_lobes(load_curve(CASES / f"{tag}_a.txt"), load_curve(CASES / f"{tag}_b.txt"))


def run_main(capsys, argv):
    status = main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# brute-force reference


def largest_square(inside, step):
    """Side of the largest all-true square of pixels, by summed-area table."""
    table = np.zeros((inside.shape[0] + 1, inside.shape[1] + 1), dtype=np.int64)
    table[1:, 1:] = inside.astype(np.int64).cumsum(axis=0).cumsum(axis=1)
    low, high = 1, min(inside.shape)
    if not inside.any():
        return 0.0
    while low < high:
        size = (low + high + 1) // 2
        count = table[size:, size:] - table[:-size, size:] - table[size:, :-size] + table[:-size, :-size]
        if (count == size * size).any():
            low = size
        else:
            high = size - 1
    return (low - 1) * step


def raster_lobes(tag, step=1e-3):
    """Rasterize both lobes and fit the largest square in each."""
    forced_a, measured_b = np.loadtxt(CASES / f"{tag}_a.txt", unpack=True)
    forced_b, measured_a = np.loadtxt(CASES / f"{tag}_b.txt", unpack=True)
    axis = np.arange(0.0, 1.8 + step / 2, step)
    a, b = np.meshgrid(axis, axis, indexing="ij")
    curve_b = np.interp(a, forced_a, measured_b)
    curve_a = np.interp(b, forced_b, measured_a)
    upper = (b <= curve_b + 1e-12) & (a >= curve_a - 1e-12)
    lower = (b >= curve_b - 1e-12) & (a <= curve_a + 1e-12)
    return largest_square(upper, step), largest_square(lower, step)


# known butterflies


def test_symmetric_butterfly_matches_hand_result():
    """Symmetric piecewise-linear inverters, VOH 1.8 V, VOL 0, VIL 0.6 V, VIH 1.2 V.

    Rotate to w = A - B, s = A + B. In the A-low lobe, curve 1 runs along
    B = 1.8 (s = w + 3.6) up to its knee (0.6, 1.8) and curve 2 along A = 0
    (s = -w) down to its knee (0, 1.2). Both knees sit at w = -1.2, where the
    gap in s is 2.4 - 1.2 = 1.2. Before the knees the gap grows as 2w + 3.6,
    after them it shrinks linearly to 0 at the middle crossing (0.9, 0.9), so
    the largest square has side 1.2 / 2 = 0.6 V. The B-low lobe is the mirror
    image. In general the side is VIL = a.
    """
    lobe_1, lobe_2 = lobes("sym600")
    assert lobe_1 == pytest.approx(0.600, abs=MV)
    assert lobe_2 == pytest.approx(0.600, abs=MV)
    assert cell_snm(CASES, "sym600") == pytest.approx(0.600, abs=MV)


def test_unequal_lobes_match_hand_result():
    """Curve 1 of the symmetric case moved by delta = 0.1 V along A.

    With a = 0.6 the sloped parts have ds/dw = -k for curve 1 and +k for
    curve 2, k = a / (1.8 - a) = 0.5. A-low lobe: curve 1 keeps s = w + 3.6
    on its flat part up to its knee, now at w = a - 1.8 + delta. Past the knee
    of curve 2 (w = a - 1.8) the gap grows as 2a + u (1 - k) for a further
    u <= delta, so the side is a + delta (1 - k) / 2 = 0.6 + delta / 4 = 0.625 V.
    B-low lobe: the largest gap is at the knee of curve 2 (1.8, a), w = 1.8 - a,
    where curve 1 is still sloped and lies delta (1 + k) higher in s than
    without the shift, so the side is a - delta (1 + k) / 2 = 0.525 V.
    """
    lobe_1, lobe_2 = lobes("shift")
    assert lobe_1 == pytest.approx(0.625, abs=MV)
    assert lobe_2 == pytest.approx(0.525, abs=MV)

    upper, lower = raster_lobes("shift")
    assert upper == pytest.approx(0.625, abs=3 * MV)
    assert lower == pytest.approx(0.525, abs=3 * MV)


def test_symmetric_butterfly_matches_raster():
    upper, lower = raster_lobes("sym600")
    assert upper == pytest.approx(0.600, abs=3 * MV)
    assert lower == pytest.approx(0.600, abs=3 * MV)


def test_unequal_lobes_in_either_order():
    curve_ab = load_curve(CASES / "shift_a.txt")
    curve_ba = load_curve(CASES / "shift_b.txt")
    assert sorted(butterfly_lobes(curve_ab, curve_ba)) == pytest.approx([0.525, 0.625], abs=MV)
    assert sorted(butterfly_lobes(curve_ba, curve_ab)) == pytest.approx([0.525, 0.625], abs=MV)

    assert cell_snm(CASES, "shift") == pytest.approx(0.525, abs=MV)
    assert cell_snm(CASES, "shiftswap") == pytest.approx(0.525, abs=MV)
    for tags in (["shift", "sym600"], ["sym600", "shift"], ["sym600", "shiftswap"], ["shiftswap", "sym600"]):
        assert read_snm(CASES, tags) == pytest.approx(0.525, abs=MV)


@pytest.mark.parametrize("tag, expected_mv", [("sym089", 89.0), ("sym091", 91.0)])
def test_lobe_near_90_mv(capsys, tag, expected_mv):
    assert cell_snm(CASES, tag) / MV == pytest.approx(expected_mv, abs=1.0)
    assert read_snm(CASES, ["sym600", tag]) / MV == pytest.approx(expected_mv, abs=1.0)
    assert read_snm(CASES, [tag, "sym600"]) / MV == pytest.approx(expected_mv, abs=1.0)

    status, out, err = run_main(capsys, ["--dir", str(CASES), "sym600", tag, "shift"])
    assert status == 0
    assert err == ""
    name, value = out.rstrip("\n").split(" = ")
    assert out.count("\n") == 1
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(expected_mv, abs=1.0)


def test_monostable_cell_reports_no_margin(capsys):
    curve_ab = load_curve(CASES / "mono_a.txt")
    curve_ba = load_curve(CASES / "mono_b.txt")
    for pair in (butterfly_lobes(curve_ab, curve_ba), butterfly_lobes(curve_ba, curve_ab)):
        assert min(pair) <= 0.0
        assert max(pair) > 0.3

    assert cell_snm(CASES, "mono") <= 0.0
    assert read_snm(CASES, ["sym600", "mono"]) <= 0.0
    status, out, _ = run_main(capsys, ["--dir", str(CASES), "sym600", "mono"])
    assert status == 0
    assert float(out.split(" = ")[1]) <= 0.0


# unusable input


BROKEN = {
    "missing": "missing_b.txt",
    "empty": "empty_a.txt",
    "garbled": "garbled_a.txt",
    "short": "short_b.txt",
    "few": "few_a.txt",
    "nonfinite": "nonfinite_b.txt",
}


@pytest.mark.parametrize("tag", sorted(BROKEN))
def test_broken_curve_fails(capsys, tag):
    with pytest.raises(SnmError, match=BROKEN[tag]):
        cell_snm(CASES, tag)
    with pytest.raises(SnmError, match=BROKEN[tag]):
        read_snm(CASES, ["sym600", tag])

    status, out, err = run_main(capsys, ["--dir", str(CASES), "sym600", tag])
    assert status == 1
    assert "read_snm_mv" not in out
    assert BROKEN[tag] in err


def test_load_curve_rejects_each_fault():
    assert load_curve(CASES / "sym600_a.txt")[0].size == 19
    for name, reason in [
        ("missing_b.txt", "not found"),
        ("empty_a.txt", "empty"),
        ("garbled_a.txt", "line 9"),
        ("short_b.txt", "line 13"),
        ("few_a.txt", "9 points"),
        ("nonfinite_b.txt", "not finite"),
    ]:
        with pytest.raises(SnmError, match=reason):
            load_curve(CASES / name)


def test_rising_curve_is_rejected():
    ramp = np.linspace(0.0, 1.8, 19)
    with pytest.raises(SnmError, match="slope"):
        butterfly_lobes((ramp, 2 * ramp), (ramp, 1.8 - ramp))
    with pytest.raises(SnmError, match="slope"):
        butterfly_lobes((ramp, 1.8 - ramp), (ramp, 2 * ramp))
    with pytest.raises(SnmError, match="repeats"):
        butterfly_lobes((np.zeros(19), 1.8 - ramp), (ramp, 1.8 - ramp))


def test_run_folder_is_required(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run_main(capsys, ["sym600"])
    assert (status, out) == (1, "")
    assert "SIGNOFF_DIR" in err

    status, out, err = run_main(capsys, ["--dir", str(tmp_path / "absent"), "sym600"])
    assert (status, out) == (1, "")

    with pytest.raises(SnmError):
        read_snm(CASES, [])


def test_run_folder_from_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status, out, _ = run_main(capsys, ["sym600"])
    assert (status, out) == (0, "read_snm_mv = 600.00\n")


# command line


def test_module_command_line():
    result = subprocess.run(
        [sys.executable, "-m", "pipit_tcam.sim.snm", "--dir", str(CASES), "sym600", "shift"],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert (result.returncode, result.stdout) == (0, "read_snm_mv = 525.00\n")


def test_bench_script_runs_uninstalled(tmp_path):
    # run from a foreign folder to show the script finds the package itself
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    environment.pop("PYTHONPATH", None)
    script = str(ROOT / "benches" / "snm_post.py")

    result = subprocess.run(
        [sys.executable, script, "sym600", "sym091"],
        cwd=tmp_path, env=environment, capture_output=True, text=True, check=False,
    )
    assert (result.returncode, result.stdout) == (0, "read_snm_mv = 91.00\n")

    result = subprocess.run(
        [sys.executable, script, "sym600", "garbled"],
        cwd=tmp_path, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "garbled_a.txt" in result.stderr


def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    generated = sorted(path.name for path in tmp_path.iterdir())
    assert generated == sorted(path.name for path in CASES.glob("*.txt"))
    for name in generated:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name

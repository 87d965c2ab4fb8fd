import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, SIZING
from bakgain.netlist import read
from bakgain.sizing import load
from test_mdac_layout import draw, merged

# Each planted fault: the instances it aims at, and what it does to their parameter.
TARGETS = {
    "cascode_l_min": (["ncascode_p", "ncascode_n"], "l", lambda before, after: after == pytest.approx(0.13e-6) and before > 0.13e-6),
    "half_cc": (["miller_p", "miller_n"], "l", lambda before, after: after == pytest.approx(before / 2)),
}


def netlist(hdl_python, root, folder):
    output = folder / "ota.spice"
    subprocess.run([str(hdl_python), "-m", "bakgain.circuits.ota", str(root / "designs/adc10/sizing.toml"), str(output)],
                   cwd=ROOT, check=True)
    return read(output, "ota").instances


@pytest.mark.parametrize("fault", sorted(TARGETS))
def test_patch_changes_its_target(tmp_path, hdl_python, fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "designs", copy / "designs")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    clean = netlist(hdl_python, ROOT, tmp_path / "clean")
    planted = netlist(hdl_python, copy, tmp_path / "planted")
    names, key, changed = TARGETS[fault]
    for name in names:
        assert changed(clean[name].parameters[key], planted[name].parameters[key]), name
    others = [name for name in clean if name not in names]
    assert all(clean[name] == planted[name] for name in others)


def test_solver_patch_changes_its_target(tmp_path):
    patch = ROOT / "tests" / "faults" / "solver_best_corner.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "bakgain", copy / "bakgain", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    probe = "from bakgain.requirements import worst; print(worst([1.0, 2.0], key=float), worst([2.0, 1.0], key=float))"
    clean = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    planted = subprocess.run([sys.executable, "-c", probe], cwd=copy, capture_output=True, text=True, check=True)
    assert clean.stdout.split() == ["2.0", "2.0"]
    assert planted.stdout.split() == ["1.0", "1.0"]
    changed = [line for line in patch.read_text().splitlines() if line.startswith(("+", "-")) and not line.startswith(("+++", "---"))]
    assert len(changed) == 2


def test_cmim_patch_grows_c1_alone(tmp_path, mdac_netlist_path, netlist_path):
    patch = ROOT / "tests" / "faults" / "cmim_finger.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "bakgain", copy / "bakgain", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-i", str(patch)], cwd=copy, check=True)

    drawn = {}
    for name, generator in (("clean", ROOT / "bakgain" / "layout" / "mdac.py"), ("planted", copy / "bakgain" / "layout" / "mdac.py")):
        drawn[name] = tmp_path / f"{name}.gds"
        result = draw(drawn[name], SIZING, mdac_netlist_path, netlist_path, generator=generator)
        assert result.returncode == 0, result.stderr

    # Units of the sub-unit's width, so that the taller one counts too
    width = load(SIZING).mdac.unit.w
    clean, planted = merged(drawn["clean"], width), merged(drawn["planted"], width)
    change = {name: planted[name] / clean[name] - 1 for name in clean}
    assert sorted(change) == ["c1", "c2", "c3", "c4"]
    assert change["c1"] > 0.01, change
    assert all(abs(change[name]) < 1e-9 for name in ("c2", "c3", "c4")), change


def test_every_patch_listed():
    patches = sorted(path.stem for path in (ROOT / "tests" / "faults").glob("*.patch"))
    assert patches == sorted([*TARGETS, "solver_best_corner", "cmim_finger"])
    configuration = tomllib.loads((ROOT / "signoff" / "mdac.toml").read_text())
    assert sorted(fault["name"] for fault in configuration["fault"]) == patches

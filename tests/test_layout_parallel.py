"""Two `make layout` builds at once must both succeed (design review R21)."""
import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_two_layout_builds_at_once(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the layout can't be built"
    trees = []
    for name in ("a", "b"):
        tree = tmp_path / name
        tree.mkdir()
        shutil.copy(ROOT / "Makefile", tree)
        shutil.copytree(ROOT / "layout", tree / "layout")
        shutil.copytree(ROOT / "netlist", tree / "netlist")
        trees.append(tree)
    runs = [subprocess.Popen(["make", "-s", "layout"], cwd=tree, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for tree in trees]
    for tree, run in zip(trees, runs):
        out, _ = run.communicate(timeout=600)
        assert run.returncode == 0, f"make layout in {tree.name} failed:\n{out}"
        assert (tree / "build" / "layout" / "vistaglimiter.gds").stat().st_size > 0

import subprocess

from helpers import ROOT


def dry_run(target: str) -> list[str]:
    p = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True, check=True)
    return p.stdout.splitlines()


def test_update_views_runs_checker_first():
    lines = dry_run("update-views")
    checker = next(i for i, ln in enumerate(lines) if "-m cemgen.switch" in ln)
    views = next(i for i, ln in enumerate(lines) if "-m cemgen.views" in ln)
    copies = [i for i, ln in enumerate(lines) if ln.startswith("cp ")]
    assert copies and checker < views < min(copies)


def test_update_views_stops_on_a_finding(tmp_path):
    # make stops at the first failing recipe, so a finding of the checker copies nothing
    mk = tmp_path / "Makefile"
    mk.write_text((ROOT / "Makefile").read_text().replace("$(PYTHON) -m cemgen.switch", "false"))
    p = subprocess.run(["make", "-n", "-f", str(mk), "update-views"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and "false" in p.stdout.splitlines()[0]
    p = subprocess.run(["make", "-f", str(mk), "update-views"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "cp " not in p.stdout


def test_corners_runs_logic_spec_and_arcs():
    # signoff keeps only the last --only, so the groups go in one, comma-separated
    runs = [ln.split() for ln in dry_run("corners") if " run " in ln]
    assert [r[1:] for r in runs] == [["run", "signoff/cemgen.toml", "--only", "logic,spec,arcs"]]

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(failures|checks|reset_unknowns) = (\d+)$")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.M)
STEP_UNKNOWN = re.compile(r"^unknown output .* step x+$", re.M)
PLANTED_STEP = os.path.join(ROOT, "tests", "cases", "rtl_step_reset_dropped.patch")


def test_rtl_benches():
    result = subprocess.run([os.path.join(ROOT, "tb", "run_rtl.sh")], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3, result.stdout
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        assert match, f"unexpected line {line!r}"
        figures[match.group(1)] = int(match.group(2))
    assert set(figures) == {"failures", "checks", "reset_unknowns"}
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["checks"] >= 1000


# RESET TEST ON A COPY OF THE LOGIC
def copy_logic(folder):
    (folder / "rtl").mkdir()
    target = folder / "rtl" / "pbs_ctrl.sv"
    shutil.copyfile(os.path.join(ROOT, "rtl", "pbs_ctrl.sv"), target)
    return target


def run_reset_test(source, folder):
    image = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source),
                            os.path.join(ROOT, "tb", "reset_test.sv")],
                           cwd=folder, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = UNKNOWNS.findall(run.stdout)
    assert len(found) == 1, run.stdout
    return int(found[0]), run.stdout


def test_reset_test_clean_copy(tmp_path):
    unknowns, log = run_reset_test(copy_logic(tmp_path), tmp_path)
    assert unknowns == 0, log


def test_reset_test_catches_step_left_out_of_reset(tmp_path):
    source = copy_logic(tmp_path)
    original = source.read_text()
    with open(PLANTED_STEP) as planted:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path)],
                                 stdin=planted, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert source.read_text() != original

    unknowns, log = run_reset_test(source, tmp_path)
    assert unknowns > 0, log
    assert STEP_UNKNOWN.search(log), log

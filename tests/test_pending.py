# =============================================================================
# test_pending.py   Pending-list check and the misses cross-check
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from handoffaudit import pending

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "gpio.toml"
MISSES = ROOT / "signoff" / "misses.toml"

MAX_MISS = ('[[miss]]\ncolumn = "max"\nrow = "kit_median_error_pct"\nerror = 14.2\n'
            'reason = "rise_transition median at ff"\n')
MIN_MISS = ('[[miss]]\ncolumn = "min"\nrow = "vi_error_pct"\nerror = 2.6\n'
            'reason = "GND clamp knee at ss"\n')
MAX_ROW = "design:miss_kit_median_error_pct_max  rise_transition median 14.2% against 10%\n"
MIN_ROW = "design:miss_vi_error_pct_min  GND clamp knee at 2.6% against 2%\n"


def case_rows(name):
    lines = (CASES / name).read_text().splitlines()
    return [line for line in lines if line.strip() and not line.startswith("#")]


@pytest.fixture
def project(tmp_path):
    """Copies of the signoff files, with the root that include paths start from."""
    (tmp_path / "signoff").mkdir()
    for path in (PENDING, CONFIG, MISSES, ROOT / "signoff" / "gpio.limits.toml"):
        shutil.copy(path, tmp_path / "signoff" / path.name)
    return tmp_path


def run(project, misses=True):
    folder = project / "signoff"
    return pending.check(folder / "pending", folder / "gpio.toml",
                         folder / "misses.toml" if misses else None, root=project)


def plant(project, text, name="pending"):
    path = project / "signoff" / name
    path.write_text(path.read_text() + text)
    return path


# -----------------------------------------------------------------------------
# The committed lists
# -----------------------------------------------------------------------------

def test_committed_lists_pass():
    assert pending.check(PENDING, CONFIG, MISSES, root=ROOT) == []


def test_command_line_passes_on_committed_lists():
    result = subprocess.run([sys.executable, "-m", "handoffaudit.pending", "signoff/pending",
                             "signoff/gpio.toml", "--misses", "signoff/misses.toml"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_ci_runs_the_check_after_the_list():
    lines = (ROOT / ".ci" / "run").read_text().splitlines()
    printed = lines.index('echo "-------------------------"')
    assert lines[printed + 1].startswith("python3 -m handoffaudit.pending signoff/pending "
                                         "signoff/gpio.toml --misses signoff/misses.toml")


def test_accuracy_rows_are_config_and_future_rows():
    name, spec = pending.configuration(CONFIG, ROOT)
    assert name == "gpio"
    assert "vi_error_pct" in spec
    assert set(pending.accuracy_rows(spec)) >= set(pending.FUTURE_ROWS) | {"vi_error_pct"}


# -----------------------------------------------------------------------------
# Planted rows
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("row", case_rows("pending_accuracy_rows.txt"))
def test_planted_accuracy_row_fails(project, row):
    plant(project, row + "\n")
    problems = run(project)
    line = len((project / "signoff" / "pending").read_text().splitlines())
    assert len(problems) == 1
    assert f"pending:{line}: {row.split()[0]} covers the accuracy row" in problems[0]


@pytest.mark.parametrize("row", case_rows("pending_other_rows.txt"))
def test_planted_other_row_passes(project, row):
    plant(project, row + "\n")
    assert run(project) == []


def test_command_line_names_the_line(project):
    plant(project, "gpio:spec:vi_error_pct   planted exact key here\n")
    folder = project / "signoff"
    result = subprocess.run([sys.executable, "-m", "handoffaudit.pending", str(folder / "pending"),
                             str(folder / "gpio.toml"), "--root", str(project)],
                            cwd=ROOT, capture_output=True, text=True)
    line = len((folder / "pending").read_text().splitlines())
    assert result.returncode == 1
    assert f"pending:{line}: gpio:spec:vi_error_pct covers" in result.stderr


def test_row_named_in_the_limits_file_fails(project):
    limits = project / "signoff" / "gpio.limits.toml"
    limits.write_text(limits.read_text() + '\n[[spec]]\nname = "pin_cap_ratio"\nfigure = "x.y"\n')
    plant(project, "gpio:spec:pin_cap_ratio  planted row of the limits file\n")
    assert len(run(project)) == 1


def test_configured_name_is_used(project):
    config = project / "signoff" / "gpio.toml"
    config.write_text('name = "pad-$variant"\n[vars]\nvariant = "base"\n' + config.read_text())
    plant(project, "pad-base:spec:vi_error_pct  planted row under the configured name\n")
    assert len(run(project)) == 1


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

def test_three_word_reason_passes(project):
    plant(project, "design:solver_deck   three words here\n")
    assert run(project) == []


@pytest.mark.parametrize("text, message", [
    ("gpio:spec:vi_error_pct\n", "no reason"),
    ("design:solver   two words\n", "no reason"),
    ("design:solver   | # \n", "no reason"),
    ("design:twice  the first row of this key\ndesign:twice  the same key on a second row\n",
     "listed twice"),
])
def test_garbled_pending_line_fails(project, text, message):
    path = plant(project, text)
    line = len(path.read_text().splitlines())
    with pytest.raises(pending.PendingError, match=f"pending:{line}: .*{message}"):
        run(project)


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 1\n", "gpio.toml"),
    ('[[spec]]\nfigure = "vi.x"\n', "has no name"),
    ('include = 3\n', "include"),
])
def test_garbled_configuration_fails(project, text, message):
    (project / "signoff" / "gpio.toml").write_text(text)
    with pytest.raises(pending.PendingError, match=message):
        run(project)


def test_configuration_without_spec_rows_fails(project):
    (project / "signoff" / "gpio.toml").write_text('include = "signoff/gpio.limits.toml"\n')
    with pytest.raises(pending.PendingError, match="no \\[\\[spec\\]\\] rows"):
        run(project)


def test_missing_include_fails(project):
    (project / "signoff" / "gpio.limits.toml").unlink()
    with pytest.raises(pending.PendingError, match="gpio.limits.toml"):
        run(project)


def test_missing_files_fail(project):
    (project / "signoff" / "pending").unlink()
    with pytest.raises(pending.PendingError, match="pending"):
        run(project)


def test_command_line_fails_on_unreadable_configuration(project):
    folder = project / "signoff"
    (folder / "gpio.toml").write_text("[[spec]\n")
    result = subprocess.run([sys.executable, "-m", "handoffaudit.pending", str(folder / "pending"),
                             str(folder / "gpio.toml"), "--root", str(project)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "gpio.toml" in result.stderr


# -----------------------------------------------------------------------------
# Misses against their rows
# -----------------------------------------------------------------------------

def write_misses(project, text):
    (project / "signoff" / "misses.toml").write_text(text)


def narrow(project, corners='["typ", "max"]', reason='"min missed at the ss knee"'):
    """The vi row of the configuration copy, measured at fewer corners."""
    config = project / "signoff" / "gpio.toml"
    lines = [f"corners = {corners}"] + ([f"reason = {reason}"] if reason else [])
    text = config.read_text().replace('name   = "vi_error_pct"\n',
                                      'name   = "vi_error_pct"\n' + "\n".join(lines) + "\n")
    assert "corners" in text
    config.write_text(text)


def test_misses_with_rows_pass(project):
    narrow(project)
    write_misses(project, MAX_MISS + MIN_MISS)
    plant(project, MIN_ROW + MAX_ROW)
    assert run(project) == []


@pytest.mark.parametrize("misses, rows", [(MAX_MISS + MIN_MISS, MAX_ROW),
                                          (MIN_MISS + MAX_MISS, MIN_ROW)],
                         ids=["min_unlisted", "max_unlisted"])
def test_miss_without_row_fails(project, misses, rows):
    narrow(project)
    write_misses(project, misses)
    plant(project, rows)
    problems = run(project)
    assert len(problems) == 1 and "has no row design:miss_" in problems[0]


@pytest.mark.parametrize("corners, reason, message", [
    (None, None, "still covers the missed min corner"),
    ('["typ", "min"]', '"min missed at the ss knee"', "still covers the missed min corner"),
    ('"typ"', '"min missed at the ss knee"', "still covers the missed min corner"),
    ('["typ", "max"]', None, "without a reason"),
    ('["typ", "max"]', '"ss knee"', "without a reason"),
])
def test_missed_column_must_leave_the_row(project, corners, reason, message):
    if corners is not None:
        narrow(project, corners, reason)
    write_misses(project, MIN_MISS)
    plant(project, MIN_ROW)
    problems = run(project)
    assert len(problems) == 1 and message in problems[0]


def test_three_word_corner_reason_passes(project):
    narrow(project, reason='"ss knee missed"')
    write_misses(project, MIN_MISS)
    plant(project, MIN_ROW)
    assert run(project) == []


def test_row_without_miss_fails(project):
    write_misses(project, MAX_MISS)
    plant(project, MAX_ROW + MIN_ROW)
    problems = run(project)
    assert len(problems) == 1 and "design:miss_vi_error_pct_min stands for no miss" in problems[0]


def test_row_without_miss_fails_on_empty_list(project):
    plant(project, MAX_ROW)
    assert len(run(project)) == 1


def test_row_must_state_the_error(project):
    write_misses(project, MAX_MISS)
    plant(project, "design:miss_kit_median_error_pct_max  rise_transition median 14.3% "
                   "against 10%\n")
    problems = run(project)
    assert len(problems) == 1 and "measured error 14.2" in problems[0]


def test_miss_of_no_accuracy_row_fails(project):
    write_misses(project, MAX_MISS.replace("kit_median_error_pct", "pin_count"))
    plant(project, "design:miss_pin_count_max  pin count was 14.2 here\n")
    problems = run(project)
    assert len(problems) == 1 and "names no accuracy row" in problems[0]


def test_misses_skipped_without_the_option(project):
    write_misses(project, MAX_MISS)
    assert run(project, misses=False) == []


def test_three_word_miss_reason_passes(project):
    write_misses(project, MAX_MISS.replace('"rise_transition median at ff"', '"median at ff"'))
    plant(project, MAX_ROW)
    assert run(project) == []


@pytest.mark.parametrize("text, message", [
    (MAX_MISS.replace('"max"', '"nokit"'), "column 'nokit'"),
    (MAX_MISS.replace("14.2", '"14.2"'), "not a number"),
    (MAX_MISS.replace("14.2", "true"), "not a number"),
    (MAX_MISS.replace("14.2", "nan"), "not a number"),
    (MAX_MISS.replace('"rise_transition median at ff"', '"too short"'), "reason"),
    (MAX_MISS.replace('row = "kit_median_error_pct"\n', ""), "exactly the keys"),
    (MAX_MISS + 'extra = 1\n', "exactly the keys"),
    (MAX_MISS.replace('"kit_median_error_pct"', '"Kit median"'), "not a row name"),
    (MAX_MISS + MAX_MISS, "listed twice"),
    ("", "no miss list"),
    ("miss = 3\n", "list of tables"),
    ("misses = []\n", "unknown keys"),
    ("[[miss]\n", "misses.toml"),
])
def test_garbled_misses_fail(project, text, message):
    write_misses(project, text)
    with pytest.raises(pending.PendingError, match=message):
        run(project)

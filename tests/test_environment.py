import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "bin" / "python312"
MISSING = "no Python 3.12 found (looked for python3.12 on PATH and under pyenv); install Python 3.12"


def fake_python(path, version):
    """A shell script that answers --version like the interpreter it stands for."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'#!/bin/sh\necho "Python {version}"\n')
    path.chmod(0o755)
    return path


def fake_pyenv(root, *versions):
    return {version: fake_python(root / "versions" / version / "bin" / "python", reported) for version, reported in versions}


def search(tmp_path, path_entries=(), **variables):
    """Runs bin/python312 with only PATH and HOME set, as a fresh login would have them."""
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    empty = tmp_path / "empty"
    empty.mkdir(exist_ok=True)
    environment = {"PATH": os.pathsep.join(str(entry) for entry in (*path_entries, empty)), "HOME": str(home), **variables}
    return subprocess.run([str(SEARCH)], env=environment, capture_output=True, text=True, timeout=60)


def assert_missing(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"python312: {MISSING}"]


def test_nothing_found_fails_with_one_line(tmp_path):
    assert_missing(search(tmp_path))


def test_python312_reporting_311_is_rejected(tmp_path):
    fake_python(tmp_path / "bin" / "python3.12", "3.11.7")
    assert_missing(search(tmp_path, [tmp_path / "bin"]))


def test_python312_reporting_313_is_rejected(tmp_path):
    fake_python(tmp_path / "bin" / "python3.12", "3.13.0")
    assert_missing(search(tmp_path, [tmp_path / "bin"]))


def test_python312_with_garbled_answer_is_rejected(tmp_path):
    fake_python(tmp_path / "bin" / "python3.12", "three point twelve")
    assert_missing(search(tmp_path, [tmp_path / "bin"]))


def test_candidates_that_are_not_executable_are_rejected(tmp_path):
    fake_python(tmp_path / "bin" / "python3.12", "3.12.4").chmod(0o644)
    fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.4", "3.12.4"))
    python = tmp_path / "home" / ".pyenv" / "versions" / "3.12.4" / "bin" / "python"
    python.chmod(0o644)
    assert_missing(search(tmp_path, [tmp_path / "bin"]))


def test_python312_on_path_is_found(tmp_path):
    python = fake_python(tmp_path / "bin" / "python3.12", "3.12.4")
    result = search(tmp_path, [tmp_path / "bin"])
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{python}\n"


def test_python312_on_path_comes_before_pyenv(tmp_path):
    python = fake_python(tmp_path / "bin" / "python3.12", "3.12.4")
    fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.9", "3.12.9"))
    assert search(tmp_path, [tmp_path / "bin"]).stdout == f"{python}\n"


def test_pyenv_under_home_is_found_without_pyenv_or_python312(tmp_path):
    pythons = fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.1", "3.12.1"), ("3.11.7", "3.11.7"))
    result = search(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{pythons['3.12.1']}\n"


def test_search_goes_on_past_a_python312_reporting_311(tmp_path):
    fake_python(tmp_path / "bin" / "python3.12", "3.11.7")
    pythons = fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.1", "3.12.1"))
    assert search(tmp_path, [tmp_path / "bin"]).stdout == f"{pythons['3.12.1']}\n"


def test_pyenv_version_that_reports_another_is_rejected(tmp_path):
    fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.1", "3.11.7"))
    assert_missing(search(tmp_path))


def test_pyenv_version_that_reports_another_is_passed_over(tmp_path):
    pythons = fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.1", "3.12.1"), ("3.12.5", "3.11.7"))
    assert search(tmp_path).stdout == f"{pythons['3.12.1']}\n"


def test_newest_patch_wins_in_name_order(tmp_path):
    pythons = fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.1", "3.12.1"), ("3.12.3", "3.12.3"))
    assert search(tmp_path).stdout == f"{pythons['3.12.3']}\n"


def test_newest_patch_wins_against_name_order(tmp_path):
    pythons = fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12.9", "3.12.9"), ("3.12.10", "3.12.10"))
    assert search(tmp_path).stdout == f"{pythons['3.12.10']}\n"


def test_numbered_patch_wins_over_a_named_build(tmp_path):
    pythons = fake_pyenv(tmp_path / "home" / ".pyenv", ("3.12-dev", "3.12.11+"), ("3.12.0", "3.12.0"))
    assert search(tmp_path).stdout == f"{pythons['3.12.0']}\n"


def test_pyenv_root_variable_is_searched(tmp_path):
    pythons = fake_pyenv(tmp_path / "pyenv", ("3.12.2", "3.12.2"))
    assert search(tmp_path, PYENV_ROOT=str(tmp_path / "pyenv")).stdout == f"{pythons['3.12.2']}\n"


def test_root_named_by_pyenv_is_searched(tmp_path):
    pythons = fake_pyenv(tmp_path / "named", ("3.12.2", "3.12.2"))
    command = tmp_path / "tools" / "pyenv"
    command.parent.mkdir()
    command.write_text(f'#!/bin/sh\n[ "$1" = root ] && echo "{tmp_path / "named"}"\n')
    command.chmod(0o755)
    assert search(tmp_path, [command.parent]).stdout == f"{pythons['3.12.2']}\n"


def test_checkout_holding_pyenv_is_searched_when_pyenv_root_answers_home(tmp_path):
    pythons = fake_pyenv(tmp_path / "checkout", ("3.12.2", "3.12.2"))
    command = tmp_path / "checkout" / "bin" / "pyenv"
    command.parent.mkdir()
    command.write_text(f'#!/bin/sh\n[ "$1" = root ] && echo "{tmp_path / "home" / ".pyenv"}"\n')
    command.chmod(0o755)
    assert search(tmp_path, [command.parent]).stdout == f"{pythons['3.12.2']}\n"


def test_root_of_a_shim_that_starts_another_version_is_searched(tmp_path):
    pythons = fake_pyenv(tmp_path / "checkout", ("3.12.2", "3.12.2"))
    fake_python(tmp_path / "checkout" / "shims" / "python3.12", "3.11.7")
    assert search(tmp_path, [tmp_path / "checkout" / "shims"]).stdout == f"{pythons['3.12.2']}\n"


def make_dry_run(tmp_path, path_entries=()):
    """make -n for a virtual environment in tmp_path, with make and bash as the only real tools on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    for name in ("make", "bash"):
        found = shutil.which(name)
        assert found is not None, f"{name} is not on PATH"
        (tools / name).symlink_to(found)
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    environment = {"PATH": os.pathsep.join(str(entry) for entry in (*path_entries, tools)), "HOME": str(home)}
    venv = tmp_path / "venv"
    return subprocess.run(
        ["make", "-n", "-C", str(ROOT), f"VENV={venv}", f"{venv}/done"],
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_make_stops_before_uv_without_python312(tmp_path):
    fake_python(tmp_path / "bin" / "python3.12", "3.11.7")
    result = make_dry_run(tmp_path, [tmp_path / "bin"])
    assert result.returncode != 0
    assert "uv" not in result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert f"*** {MISSING}.  Stop." in lines[0]


def test_make_creates_the_environment_with_the_python312_found(tmp_path):
    python = fake_python(tmp_path / "bin" / "python3.12", "3.12.4")
    result = make_dry_run(tmp_path, [tmp_path / "bin"])
    assert result.returncode == 0, result.stderr
    assert f'uv venv -q --allow-existing -p "{python}" {tmp_path / "venv"}' in result.stdout

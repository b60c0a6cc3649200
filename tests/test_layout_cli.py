# layout scripts from the command line

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPTS = ["qdiv", "outgate"]


def draw(tmp_path, script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / f"{script}.py"), *arguments], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("script", SCRIPTS)
def test_help_prints_usage_and_writes_nothing(tmp_path, script):
    result = draw(tmp_path, script, "--help")
    assert result.returncode == 0
    assert result.stdout.startswith(f"usage: {script}.py")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("script", SCRIPTS)
def test_an_unknown_option_fails(tmp_path, script):
    result = draw(tmp_path, script, "--width", "3")
    assert result.returncode == 2
    assert "unrecognized arguments: --width" in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("folder", ["file", "/proc"])
def test_an_unwritable_output_fails_in_one_line(tmp_path, script, folder):
    (tmp_path / "file").write_text("not a folder\n")
    output = (tmp_path / folder if folder == "file" else pathlib.Path(folder)) / "x.gds"
    result = draw(tmp_path, script, str(output))
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"error: cannot write {output}")
    assert "output path" in lines[0]


@pytest.mark.parametrize("script", SCRIPTS)
def test_a_new_folder_is_made_for_the_output(tmp_path, script):
    output = tmp_path / "new" / f"{script}.gds"
    result = draw(tmp_path, script, str(output))
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 10000
    assert f"wrote {output}" in result.stdout

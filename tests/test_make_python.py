"""Interpreter choice of the Makefile."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SYSTEM_PATH = "/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin"
MAKE = shutil.which("make")
BASH = shutil.which("bash")


def venv_python(path, extra=()):
    env = {"PATH": path, "HOME": os.environ.get("HOME", "/tmp")}
    return subprocess.run([MAKE, "-s", "-C", str(ROOT), "venv-python", *extra],
                          env=env, capture_output=True, text=True)


def stub_bin(tmp_path, version):
    """A folder with bash and a python3 that reports `version`."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "bash").symlink_to(BASH)
    if version:
        stub = folder / "python3"
        stub.write_text(f"#!{BASH}\necho {version}\n")
        stub.chmod(0o755)
    return folder


def test_system_path_picks_a_supported_python():
    result = venv_python(SYSTEM_PATH)
    print(f"make venv-python with PATH={SYSTEM_PATH}: {result.stdout.strip()}")
    assert result.returncode == 0, result.stderr
    interpreter, version = result.stdout.split()
    assert Path(interpreter).is_absolute()
    assert version.startswith(("3.11.", "3.12."))


def test_newer_python3_alone_fails_naming_versions(tmp_path):
    result = venv_python(str(stub_bin(tmp_path, "3.13")))
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "3.11 or 3.12" in result.stderr
    assert "python3 is 3.13" in result.stderr


def test_no_python_fails(tmp_path):
    result = venv_python(str(stub_bin(tmp_path, None)))
    assert result.returncode != 0
    assert "python3 is missing" in result.stderr


def test_older_python3_fails(tmp_path):
    result = venv_python(str(stub_bin(tmp_path, "3.10")))
    assert result.returncode != 0
    assert "python3 is 3.10" in result.stderr


def test_fitting_python3_is_taken(tmp_path):
    result = venv_python(str(stub_bin(tmp_path, "3.12")))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split()[0] == str(tmp_path / "bin" / "python3")

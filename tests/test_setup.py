# Set-up under a Python that refuses system-wide installs

import os
import shutil
import subprocess

from conftest import ROOT

MANAGED = ("import os, sysconfig; "
           "print(os.path.isfile(os.path.join(sysconfig.get_path('stdlib'), 'EXTERNALLY-MANAGED')))")
IMPORTS = ("import sys, klayout.db, numpy, scipy, optuna, jinja2, spicelib, outputtanksizer; "
           "print(sys.prefix != sys.base_prefix); print(klayout.__file__); print(outputtanksizer.__file__)")


def reduced_path():
    """PATH without the Python version manager's folders, as on a stock distribution."""
    return os.pathsep.join(entry for entry in os.environ["PATH"].split(os.pathsep) if "pyenv" not in entry)


def copy_sources(target):
    """What make install reads, from the working tree."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, target / name)
    shutil.copytree(ROOT / "outputtanksizer", target / "outputtanksizer",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))


def test_make_install_under_a_managed_python(tmp_path):
    # Reproduce the failing case: the distribution's python3 and an empty HOME
    path = reduced_path()
    base = shutil.which("python3", path=path)
    assert base, f"no python3 on {path}"
    marker = subprocess.run([base, "-c", MANAGED], capture_output=True, text=True, check=True)
    assert marker.stdout.strip() == "True", f"{base} accepts system-wide installs, so it cannot show the case"
    print(f"base Python {base} refuses system-wide installs")

    checkout = tmp_path / "checkout"
    checkout.mkdir()
    home = tmp_path / "home"
    home.mkdir()
    copy_sources(checkout)
    env = dict(os.environ, PATH=path, HOME=str(home), CI="true", PIP_NO_CACHE_DIR="1")
    env.pop("VIRTUAL_ENV", None)
    env.pop("PYTHONPATH", None)

    # Install into the checkout's environment
    print("make install in a copy of the sources")
    done = subprocess.run(["make", "install"], cwd=checkout, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "externally-managed-environment" not in done.stderr

    # Import every dependency from inside .venv
    python = checkout / ".venv" / "bin" / "python"
    found = subprocess.run([python, "-c", IMPORTS], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
    in_venv, klayout_file, package_file = found.stdout.split()
    assert in_venv == "True"
    assert klayout_file.startswith(str(checkout / ".venv")), klayout_file
    assert package_file.startswith(str(checkout / "outputtanksizer")), package_file

    # Leave an installed environment alone
    again = subprocess.run(["make", "install"], cwd=checkout, env=env, capture_output=True, text=True)
    assert again.returncode == 0, again.stdout + again.stderr
    assert "pip install" not in again.stdout, again.stdout

# Loading the kit's PCell library

import os
import subprocess
import sys

from conftest import ROOT

WORKERS = 6

# Load the kit's PCells in a fresh process and place one nmos
LOAD = (
    "from outputtanksizer.layout import draw\n"
    "layout = draw.new_layout()\n"
    "cell = layout.create_cell('nmos', 'SG13_dev', {'w': '1u', 'l': '0.13u'})\n"
    "assert cell is not None, 'no nmos PCell'\n"
    "print('SG13_dev loaded')\n"
)


def start(temp, **settings):
    env = dict(os.environ, TMPDIR=str(temp), **settings)
    return subprocess.Popen([sys.executable, "-c", LOAD], cwd=ROOT, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def finish(process):
    output, _ = process.communicate(timeout=300)
    return process.returncode, output


def test_pcells_load_past_a_name_the_kit_cannot_write(tmp_path):
    # A folder under the kit's fixed file name can be neither written nor removed.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    code, output = finish(start(tmp_path))
    assert code == 0, output
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]


def test_concurrent_loads_share_no_temp_file(tmp_path):
    print(f"starting {WORKERS} processes on one temp folder")
    processes = [start(tmp_path) for _ in range(WORKERS)]
    results = [finish(process) for process in processes]
    failed = [output for code, output in results if code != 0]
    assert not failed, failed[0]
    assert list(tmp_path.iterdir()) == []


def test_kit_library_that_exits_fails_and_leaves_no_folder(tmp_path):
    library = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    library.mkdir(parents=True)
    (library / "__init__.py").write_text("import sys\nsys.exit(1)\n")
    temp = tmp_path / "temp"
    temp.mkdir()
    code, output = finish(start(temp, PDK_ROOT=str(tmp_path / "kit")))
    assert code != 0
    assert "LayoutError: the kit's SG13_dev PCell library failed to load" in output
    assert list(temp.iterdir()) == []

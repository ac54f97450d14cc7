"""No bench reads another bench's folder or sign-off's output folder: a bench's code reaches
files only in its own run folder (SIGNOFF_DIR), the corner's header and cells that sign-off
hands it, and the project's sources (paths from the module's own file). Checked on the code of
every bench script (benches/*.py, tb/*.py) by reading it:
  - no step up from a run folder: `.parent` or `.parents` on anything but a path made from
    `__file__` (the project's sources), no "..";
  - no name of sign-off's output layout in a string: "spec/", "/spec", "build/signoff", "fits";
  - the only settings read from the environment are sign-off's SIGNOFF_* for the run and the
    logic bench's results file.
The case in tests/cases/bench_reads_another_folder.py.txt (the shared fit of an earlier version)
must be found; every bench script must be clean."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_CODE = sorted((ROOT / "benches").glob("*.py")) + sorted((ROOT / "tb").glob("*.py"))
OUTPUT_NAMES = ("spec/", "/spec", "build/signoff", "fits")
ENV_OK = {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
          "SIGNOFF_TEMP", "SIGNOFF_SEED", "SIGNOFF_PROCESS", "LOGIC_RESULTS"}


def _from_file(node) -> bool:
    """True for an expression built from __file__ (Path(__file__)..., or a name bound to one:
    ROOT, HERE; the module-level names are checked where they are bound)."""
    for n in ast.walk(node):
        if isinstance(n, ast.Name) and n.id in ("__file__", "ROOT", "HERE"):
            return True
    return False


def findings(source: str, name: str = "<code>") -> list[str]:
    tree = ast.parse(source)
    out = []
    for n in ast.walk(tree):
        if isinstance(n, ast.Attribute) and n.attr in ("parent", "parents") and not _from_file(n.value):
            out.append(f"{name}:{n.lineno}: .{n.attr} of a path not made from __file__")
        if isinstance(n, ast.Constant) and isinstance(n.value, str):
            s = n.value
            if "../" in s or "/.." in s or s == "..":
                out.append(f"{name}:{n.lineno}: a path that steps up: {s[:40]!r}")
            for o in OUTPUT_NAMES:
                if o in s and not s.lstrip().startswith(("#", " ")) and "\n" not in s:
                    out.append(f"{name}:{n.lineno}: sign-off's output layout named: {s[:40]!r}")
        if isinstance(n, ast.Subscript) and isinstance(n.value, ast.Attribute) \
                and n.value.attr == "environ" and isinstance(n.slice, ast.Constant) \
                and n.slice.value not in ENV_OK:
            out.append(f"{name}:{n.lineno}: reads {n.slice.value} from the environment")
        if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.func.attr == "get" \
                and isinstance(n.func.value, ast.Attribute) and n.func.value.attr == "environ" \
                and n.args and isinstance(n.args[0], ast.Constant) and n.args[0].value not in ENV_OK:
            out.append(f"{name}:{n.lineno}: reads {n.args[0].value} from the environment")
    # a module-level ROOT or HERE must itself come from __file__
    for n in tree.body:
        if isinstance(n, ast.Assign) and any(isinstance(t, ast.Name) and t.id in ("ROOT", "HERE")
                                             for t in n.targets):
            if not any(isinstance(x, ast.Name) and x.id == "__file__" for x in ast.walk(n.value)):
                out.append(f"{name}:{n.lineno}: ROOT or HERE not made from __file__")
    return out


@pytest.mark.parametrize("path", BENCH_CODE, ids=lambda p: p.name)
def test_no_bench_reads_outside_its_folder(path):
    assert findings(path.read_text(), path.name) == []


def test_the_shared_fit_of_an_earlier_version_is_found():
    case = (ROOT / "tests/cases/bench_reads_another_folder.py.txt").read_text()
    found = findings(case)
    assert any(".parent" in f for f in found)
    assert any("fits" in f or "spec" in f for f in found)


def test_a_stray_environment_setting_or_upward_path_is_found():
    assert findings('import os\nx = os.environ["SIGNOFF_OUT"]\n')
    assert findings('import os\nx = os.environ.get("HOME")\n')
    assert findings('p = "../model/tt/params.json"\n')
    assert findings('from pathlib import Path\nROOT = Path("/tmp")\n')
    assert findings('x = 1\n') == []


def test_every_bench_script_is_read():
    names = {p.name for p in BENCH_CODE}
    assert {"pll.py", "loop.py", "blockfit.py", "jitter.py", "vcomeas.py", "run_logic.py"} <= names

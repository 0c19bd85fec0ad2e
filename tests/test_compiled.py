import subprocess
import sys
from pathlib import Path

from kitrap import compiled

ROOT = Path(__file__).resolve().parent.parent


def test_kernels_compile_for_the_generic_target():
    assert compiled.numba.config.CPU_NAME == "generic"
    assert compiled.numba.config.CPU_FEATURES == ""


def test_cache_folder_follows_every_compiled_source():
    assert Path(compiled.numba.config.CACHE_DIR).name == f"numba-{compiled.DIGEST}"
    assert {"kernels.py", "sparse.py", "solver.py"} <= set(compiled.SOURCES)


def test_numba_loaded_first_for_the_host_is_refused():
    script = "import os; os.environ['NUMBA_CPU_NAME'] = 'host'; import numba; import kitrap.compiled"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not the generic target" in result.stderr

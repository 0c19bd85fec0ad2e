import os

# pytest-xdist already runs one test file a core, so each of its workers runs one ngspice at a time
if "PYTEST_XDIST_WORKER" in os.environ:
    os.environ["KITRAP_WORKERS"] = "1"

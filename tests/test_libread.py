import pytest

from kitrap.errors import KitrapError
from kitrap.libread import read

SAMPLE = """/* sample */
library (demo) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inv) {
    area : 3.75;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.02, 0.05, 0.31", \\
                  "0.04, 0.08, 0.37");
        }
      }
    }
  }
}
"""


def write(tmp_path, text):
    path = tmp_path / "demo.lib"
    path.write_text(text)
    return path


def test_reads_groups(tmp_path):
    library = read(write(tmp_path, SAMPLE))
    cell = library.one("cell", "inv")
    assert cell.attributes["area"] == "3.75"
    timing = cell.one("pin", "Y").one("timing")
    assert timing.attributes["related_pin"] == "A"
    assert timing.one("cell_rise").attributes["values"][1] == "0.04, 0.08, 0.37"


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(KitrapError):
        read(write(tmp_path, SAMPLE.replace("pin (Y) {", "pin (Y) ")))
    with pytest.raises(KitrapError):
        read(tmp_path / "missing.lib")

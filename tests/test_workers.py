import os
import subprocess
import sys
from pathlib import Path

import pytest

from kitrap import ngspice
from kitrap.errors import SettingError
from kitrap.ngspice import cpu_quota, default_workers, usable_cores

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def eight_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))


def cgroup_root(tmp_path, files: dict) -> Path:
    """A folder that stands for / with the given files of /proc and /sys/fs/cgroup."""
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


# KITRAP_WORKERS

def test_unset_workers_take_every_usable_core(monkeypatch):
    monkeypatch.delenv("KITRAP_WORKERS", raising=False)
    assert default_workers() == usable_cores() >= 1


def test_affinity_bounds_the_cores(monkeypatch, tmp_path):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3, 5})
    assert usable_cores(tmp_path) == 3


@pytest.mark.parametrize("value, count", [("1", 1), ("3", 3), ("64", 64)])
def test_set_workers_are_taken_as_given(monkeypatch, eight_cores, value, count):
    monkeypatch.setenv("KITRAP_WORKERS", value)
    assert default_workers() == count


@pytest.mark.parametrize("value", ["abc", "0", "-1", "1.5", "", " 2", "+2"])
def test_workers_must_be_a_positive_whole_number(monkeypatch, value):
    monkeypatch.setenv("KITRAP_WORKERS", value)
    with pytest.raises(SettingError) as raised:
        default_workers()
    assert str(raised.value) == f"KITRAP_WORKERS={value!r} is not a positive whole number"


# cgroup quota

def test_no_cgroup_files_leave_the_affinity(tmp_path, eight_cores):
    assert cpu_quota(tmp_path) is None
    assert usable_cores(tmp_path) == 8


def test_v2_quota_of_one_and_a_half_cores_gives_two(tmp_path, eight_cores):
    root = cgroup_root(tmp_path, {"sys/fs/cgroup/cpu.max": "150000 100000\n"})
    assert cpu_quota(root) == 1.5
    assert usable_cores(root) == 2


def test_v2_quota_under_one_core_gives_one(tmp_path, eight_cores):
    root = cgroup_root(tmp_path, {"sys/fs/cgroup/cpu.max": "50000 100000\n"})
    assert usable_cores(root) == 1


def test_v2_max_leaves_the_affinity(tmp_path, eight_cores):
    root = cgroup_root(tmp_path, {"sys/fs/cgroup/cpu.max": "max 100000\n"})
    assert cpu_quota(root) is None
    assert usable_cores(root) == 8


def test_quota_above_the_affinity_leaves_the_affinity(tmp_path, eight_cores):
    root = cgroup_root(tmp_path, {"sys/fs/cgroup/cpu.max": "1600000 100000\n"})
    assert usable_cores(root) == 8


@pytest.mark.parametrize("text", ["lots 100000\n", "150000\n", "150000 0\n", "0 100000\n", "1.5e5 100000\n",
                                  "150000 100000 7\n", ""])
def test_garbled_v2_quota_leaves_the_affinity(tmp_path, eight_cores, text):
    root = cgroup_root(tmp_path, {"sys/fs/cgroup/cpu.max": text})
    assert cpu_quota(root) is None
    assert usable_cores(root) == 8


def test_unreadable_quota_leaves_the_affinity(tmp_path, eight_cores):
    # a folder in the place of the file cannot be read, whoever runs the test
    (tmp_path / "sys" / "fs" / "cgroup" / "cpu.max").mkdir(parents=True)
    assert usable_cores(tmp_path) == 8


def test_v1_quota(tmp_path, eight_cores):
    root = cgroup_root(tmp_path, {"sys/fs/cgroup/cpu/cpu.cfs_quota_us": "250000\n",
                                  "sys/fs/cgroup/cpu/cpu.cfs_period_us": "100000\n"})
    assert usable_cores(root) == 3


@pytest.mark.parametrize("quota, period", [("-1\n", "100000\n"), ("garbled\n", "100000\n"), ("250000\n", "")])
def test_v1_without_a_usable_quota_leaves_the_affinity(tmp_path, eight_cores, quota, period):
    root = cgroup_root(tmp_path, {"sys/fs/cgroup/cpu/cpu.cfs_quota_us": quota,
                                  "sys/fs/cgroup/cpu/cpu.cfs_period_us": period})
    assert usable_cores(root) == 8


def test_own_v2_cgroup_and_the_ones_above_it_are_read(tmp_path, eight_cores):
    files = {"proc/self/cgroup": "0::/jobs/kitrap\n",
             "sys/fs/cgroup/jobs/kitrap/cpu.max": "300000 100000\n"}
    assert usable_cores(cgroup_root(tmp_path, files)) == 3
    files["sys/fs/cgroup/jobs/cpu.max"] = "200000 100000\n"
    assert usable_cores(cgroup_root(tmp_path, files)) == 2


def test_own_v1_cpu_cgroup_is_read(tmp_path, eight_cores):
    files = {"proc/self/cgroup": "5:memory:/other\n4:cpu,cpuacct:/jobs/kitrap\n",
             "sys/fs/cgroup/cpu/jobs/kitrap/cpu.cfs_quota_us": "400000\n",
             "sys/fs/cgroup/cpu/jobs/kitrap/cpu.cfs_period_us": "100000\n",
             "sys/fs/cgroup/cpu/cpu.cfs_quota_us": "-1\n",
             "sys/fs/cgroup/cpu/cpu.cfs_period_us": "100000\n"}
    assert usable_cores(cgroup_root(tmp_path, files)) == 4


def test_own_cgroup_missing_under_the_mount_falls_back_to_the_root_files(tmp_path, eight_cores):
    files = {"proc/self/cgroup": "0::/system.slice/elsewhere.scope\n", "sys/fs/cgroup/cpu.max": "200000 100000\n"}
    assert usable_cores(cgroup_root(tmp_path, files)) == 2


# Command for the Makefile

def test_workers_command_prints_the_count(monkeypatch, capsys):
    monkeypatch.setenv("KITRAP_WORKERS", "5")
    assert ngspice.main(["workers"]) == 0
    assert capsys.readouterr().out == "5\n"


def test_workers_command_without_its_word_fails(capsys):
    assert ngspice.main([]) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["abc", "0"])
def test_bad_workers_stop_the_module_with_exit_2(value):
    environment = dict(os.environ, KITRAP_WORKERS=value)
    result = subprocess.run([sys.executable, "-m", "kitrap.ngspice", "workers"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == f"kitrap: KITRAP_WORKERS={value!r} is not a positive whole number\n"

import subprocess
import sys

from conftest import ROOT


def collected(*options):
    """Node ids that pytest collects with these options, and its exit status."""
    result = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                             *options], cwd=ROOT, capture_output=True, text=True)
    ids = [line for line in result.stdout.splitlines() if "::" in line]
    return ids, result.returncode, result.stdout + result.stderr


def test_two_workers_run_every_test_once():
    every, status, _ = collected()
    first, status_first, _ = collected("--shard=0/2")
    second, status_second, _ = collected("--shard=1/2")
    assert status == status_first == status_second == 0
    assert len(every) > 700
    assert not set(first) & set(second)
    assert sorted(first + second) == sorted(every)
    assert abs(len(first) - len(second)) <= 1


def test_garbled_or_out_of_range_shard_fails():
    for text in ("garbage", "1", "2/2", "-1/2", "0/0", "a/b"):
        ids, status, output = collected(f"--shard={text}")
        assert status != 0, text
        assert "--shard=" in output, text
        assert not ids, text

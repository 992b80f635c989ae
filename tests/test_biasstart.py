import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = "tb/biasstart.sp"
SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


def seconds(text):
    found = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([mun]?)s?", str(text).strip().lower())
    assert found, text
    return float(found[1]) * SUFFIXES.get(found[2], 1)


def configuration(path):
    entries = {"bench": [], "spec": []}
    for name in re.findall(r'^include = "(.*)"', path.read_text(), re.M):
        for key, values in configuration(ROOT / name).items():
            entries[key] += values
    found = tomllib.loads(path.read_text())
    for key in entries:
        entries[key] += found.get(key, [])
    return entries


def default_ramp():
    return seconds(re.search(r"(?m)^\.param ramp=(\S+)", (ROOT / DECK).read_text())[1])


def test_default_ramp_is_that_of_bias_startup():
    assert default_ramp() == pytest.approx(10e-6)


# a row on a ramp bench that leaves out at = {ramp = ...} would run the 10 us ramp under another name
@pytest.mark.parametrize("path", [path for path in sorted((ROOT / "signoff").rglob("*.toml"))
                                  if not path.name.endswith(".limits.toml")], ids=lambda path: path.name)
def test_each_ramp_bench_runs_the_ramp_in_its_name(path):
    entries = configuration(path)
    for bench in entries["bench"]:
        if bench.get("deck") != DECK:
            continue
        named = re.fullmatch(r"biasstart(?:_(\d+)us)?", bench["name"])
        assert named, bench["name"]
        wanted = float(named[1]) * 1e-6 if named[1] else default_ramp()
        for row in entries["spec"]:
            if row.get("figure", "").split(".")[0] == bench["name"]:
                ramp = row.get("at", {}).get("ramp")
                assert (default_ramp() if ramp is None else seconds(ramp)) == pytest.approx(wanted), row["name"]

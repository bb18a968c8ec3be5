"""Core replica tests"""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gen_core_replica  # noqa: E402


def test_replica_is_current():
    print("committed replica against the core's schematic")
    fresh = gen_core_replica.replica(gen_core_replica.SOURCE.read_text())
    assert gen_core_replica.TARGET.read_text() == fresh


def test_replica_renames_every_leaf():
    print("no core leaf name left in the replica")
    text = gen_core_replica.replica(gen_core_replica.SOURCE.read_text())
    for name in gen_core_replica.RENAMED:
        assert name not in text
    for name in gen_core_replica.RENAMED.values():
        assert f".subckt {name} " in text


def test_missing_leaf_fails():
    print("a core without its amplifier is refused")
    text = gen_core_replica.SOURCE.read_text()
    cut = text.replace(".subckt kusmo_ada", ".subckt kusmo_other").replace(".ends kusmo_ada", ".ends kusmo_other")
    with pytest.raises(SystemExit):
        gen_core_replica.replica(cut)


def test_bench_probes_name_replica_devices():
    print("every replica probe of the core bench names a device and its model")
    leaves = {"xrvtx": "core_replica_vtx", "xrwip": "core_replica_wip", "xrada": "core_replica_ada"}
    found = gen_core_replica.subcircuits(gen_core_replica.TARGET.read_text())
    models = {}
    for instance, leaf in leaves.items():
        for line in found[leaf][1:-1]:
            fields = line.split()
            if fields and fields[0].startswith("xm"):
                models[(instance, fields[0])] = fields[5]
    bench = os.path.join(os.path.dirname(__file__), "..", "benches", "core.sp")
    with open(bench) as handle:
        probes = set(re.findall(r"@m\.(xr[a-z]+)\.(\w+)\.m(\w+)\[", handle.read()))
    assert probes
    for instance, device, model in probes:
        assert models.get((instance, device)) == model, f"{instance}.{device} is not a {model}"

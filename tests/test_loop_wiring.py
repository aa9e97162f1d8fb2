# ==============================================================================
# test_loop_wiring.py -- loop bench wired as the reference
# ==============================================================================
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROBE_SIDES = ("vgp_ota", "vgp")


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def subcircuit_instances(path, name):
    """Instances of one subcircuit as {instance: (nodes, cell)}, ports renamed to the body's."""
    instances, inside = {}, False
    for line in logical_lines(path):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[0] == ".subckt" and lowered[1] == name:
            inside = True
        elif lowered[0] == ".ends" and inside:
            return instances
        elif inside and lowered[0].startswith("x"):
            instances[lowered[0]] = (tuple(lowered[1:-1]), lowered[-1])
    raise AssertionError(f"no complete subcircuit {name} in {path}")


def deck_instances(path):
    """Top-level X instances and the probe source of a bench deck."""
    instances, probes, depth = {}, [], 0
    for line in logical_lines(path)[1:]:
        words = [word.lower() for word in line.split()]
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            instances[words[0]] = (tuple(words[1:-1]), words[-1])
        elif depth == 0 and words[0] == "vprobe":
            probes.append(tuple(words[1:3]))
    return instances, probes


TRIM_PORTS = {f"trim{bit}" for bit in range(6)}


def connection_differences(bench_path):
    reference = subcircuit_instances(os.path.join(ROOT, "cells", "vref.spice"), "vref")

    # every bench ties the trim code to vss
    reference = {name: (tuple("vss" if node in TRIM_PORTS else node for node in nodes), cell)
                 for name, (nodes, cell) in reference.items()}
    bench, probes = deck_instances(bench_path)
    differences = []
    if probes != [PROBE_SIDES]:
        differences.append(f"probe {probes} is not one source from {PROBE_SIDES[0]} to {PROBE_SIDES[1]}")
    rename = {"0": "vss", PROBE_SIDES[0]: PROBE_SIDES[1]}
    merged = {name: (tuple(rename.get(node, node) for node in nodes), cell)
              for name, (nodes, cell) in bench.items()}
    for name in sorted(set(reference) | set(merged)):
        if reference.get(name) != merged.get(name):
            differences.append(f"{name}: reference {reference.get(name)}, bench {merged.get(name)}")
    probe_users = [name for name, (nodes, _) in bench.items() if PROBE_SIDES[0] in nodes]
    if probe_users != ["xota"]:
        differences.append(f"the probe's driving side reaches {probe_users}, not the OTA output alone")
    return differences


def test_loop_bench_matches_the_reference_wiring():
    differences = connection_differences(os.path.join(ROOT, "benches", "loop.spice"))
    assert not differences, differences


def test_a_swapped_input_is_caught():
    differences = connection_differences(os.path.join(ROOT, "tests", "cases", "loop_swapped_inputs.spice"))
    assert any("xota" in difference for difference in differences), differences


def test_a_probe_on_the_wrong_net_is_caught():
    differences = connection_differences(os.path.join(ROOT, "tests", "cases", "loop_probe_on_vcp.spice"))
    assert differences

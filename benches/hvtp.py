import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from gds_cell import Problem
from hvtp_check import check
from spice_netlist import bench_inputs, model, subckt


def main(arguments):
    try:
        path, netlist = bench_inputs("hvtp", arguments)
    except Problem as error:
        print(error, file=sys.stderr)
        return 1

    try:
        findings = check(path)
    except Exception as error:
        print(f"hvtp: {path}: {error}", file=sys.stderr)
        return 1

    try:
        instances = subckt(netlist, findings.name).instances
        pfets = sum("pfet" in model(statement).lower() for statement in instances)
    except Exception as error:
        print(f"hvtp: {error}", file=sys.stderr)
        return 1

    # a gate count that differs from the extraction means the check is not looking at its devices
    if pfets != findings.gates:
        print(f"hvtp: netlist {netlist}: subckt {findings.name} holds {pfets} pfets, "
              f"but {path} has {findings.gates} pfet gates", file=sys.stderr)
        return 1

    for line in findings.violations:
        print(line, file=sys.stderr)
    print(f"violations = {len(findings.violations)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"hvtp: {error}", file=sys.stderr)
        sys.exit(1)

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("ihp-sg13g2", "sequencer", "base")


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def worst_slack(text, path):
    groups = {}
    rows = False
    for line in text.splitlines():
        if line.startswith("----"):
            rows = True
        elif rows and line.strip():
            fields = line.rsplit(None, 1)
            try:
                groups[fields[0].strip()] = float(fields[1])
            except (IndexError, ValueError):
                raise ValueError(f"{path}: unparsed line {line!r}") from None
    if "clk" not in groups:
        raise ValueError(f"{path}: no slack for clock clk")
    return min(groups.values())


def route_violations(text, path):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ValueError(f"{path}: no violation count after detailed routing")
    return int(counts[-1])


def run_flow():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")

    # stale results must never be read as this run's
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(os.path.join(WORK, folder, DESIGN), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)

    # yosys-abc hangs under a long TMPDIR, so the flow gets a short folder of its own
    temporary = tempfile.mkdtemp(prefix="flow", dir=tempfile.gettempdir())
    if len(temporary) > 40:
        raise RuntimeError(f"temporary folder {temporary} is too long for yosys-abc; set TMPDIR shorter")
    environment = dict(os.environ, TMPDIR=temporary)
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        "DESIGN_CONFIG=" + os.path.join(ROOT, "benches", "flow", "config.mk"),
        "WORK_HOME=" + WORK,
        "NUM_CORES=2",
    ]
    log_path = os.path.join(WORK, "flow.log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    shutil.rmtree(temporary, ignore_errors=True)
    if result.returncode != 0:
        sys.stderr.write("".join(read(log_path).splitlines(keepends=True)[-30:]))
        raise RuntimeError(f"flow exited with {result.returncode}, log in {log_path}")


def main():
    run_flow()
    setup_path = os.path.join(WORK, "reports", DESIGN, "6_setup_slow.rpt")
    hold_path = os.path.join(WORK, "reports", DESIGN, "6_hold_fast.rpt")
    route_path = os.path.join(WORK, "logs", DESIGN, "5_2_route.log")
    setup = worst_slack(read(setup_path), setup_path)
    hold = worst_slack(read(hold_path), hold_path)
    violations = route_violations(read(route_path), route_path)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)

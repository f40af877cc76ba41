#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

import flow_post

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/trim_engine/base"
ROUTE_LOG = ROOT / "build/flow/logs/ihp-sg13g2/trim_engine/base/5_2_route.log"
THREADS = 3
LOGS = ("flow.log", "route.log", "sta_slow.log", "sta_fast.log", "layout.txt")


class BenchError(Exception):
    pass


def run(command, log, **environment):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, **environment)).returncode
    if status != 0:
        raise BenchError(f"{' '.join(command)} stopped with status {status}, see {log}")


def bench(folder):
    # Logs of an earlier run are removed first, so that a step that fails can't leave them to be read.
    for name in LOGS:
        (folder / name).unlink(missing_ok=True)

    # FLOW
    run(["bash", "scripts/flow.sh"], folder / "flow.log")
    if not ROUTE_LOG.is_file():
        raise BenchError(f"the flow left no routing log {ROUTE_LOG}")
    shutil.copyfile(ROUTE_LOG, folder / "route.log")

    # TIMING, ONE CORNER AT A TIME
    if shutil.which("openroad") is None:
        raise BenchError("openroad is not on the PATH")
    for corner in flow_post.LIBRARIES:
        run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), "scripts/flow_sta.tcl"],
            folder / f"sta_{corner}.log", FLOW_CORNER=corner, FLOW_RESULTS=str(RESULTS))

    # FIGURES
    values = flow_post.figures(folder)
    sizes = flow_post.layout(folder)
    (folder / "layout.txt").write_text(flow_post.lines(sizes) + "\n")
    print(flow_post.lines(values))
    print(f"layout: {sizes['cells']} cells on {flow_post.text(sizes['area_um2'])} um2 of core, "
          f"{flow_post.text(sizes['utilisation_pct'])}% utilisation, flow {flow_post.text(sizes['flow_s'])} s")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_bench.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench(folder)
    except (BenchError, flow_post.ReportError) as error:
        print(f"flow_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

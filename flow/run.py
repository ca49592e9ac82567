"""The control logic through the kit's stock OpenROAD flow (ORFS, platform asap7), then
sign-off timing of the routed layout at the slow and fast library corners, one corner loaded
at a time, with the SDC's 5 % derate and the router's extracted parasitics.

Run from the repository root (the flow bench's command). Works in $SIGNOFF_DIR/flow, or in
build/flow outside signoff: copies flow/ and rtl/ there, runs ORFS's make with FLOW_HOME and
keeps every tool log in that folder. Prints only `name = number` lines (signoff reads them as
flow.NAME): setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
derate_pct, route_violations, the floorplan's cells, core_um2 and util_pct, and cpu_s (this
script and every tool it ran).
Exits non-zero when the flow fails, a report is missing, a line can't be parsed or the timing
session's check_setup finds a gap in the constraints (an input or output without its delay,
an unconstrained endpoint, a loop).
"""
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUM_CORES = 2      # ORFS threads (the bench's core budget)


class FlowError(Exception):
    pass


def run(cmd, log, env=None):
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    if rc != 0:
        raise FlowError(f"{cmd[0]} exited {rc} (log {log})")


def read_figure(text, name, where):
    """The one `name = number` line of a report; anything else fails."""
    hits = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(hits) != 1:
        raise FlowError(f"{name}: {len(hits)} lines in {where}")
    try:
        value = float(hits[0])
    except ValueError:
        raise FlowError(f"{name} = {hits[0]} in {where} is not a number")
    if not math.isfinite(value):        # OpenSTA's slack where no path was timed
        raise FlowError(f"{name} = {hits[0]} in {where}: no path timed")
    return value


def derate_pct(sdc_text, where):
    """Derate applied in the timing session, from its own write_sdc: the smaller of the
    early and late margins in percent, over cell and net delays alike."""
    early, late = [], []
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        m = re.search(r"\s(-?[0-9.]+)\s*$", line)
        if not m:
            raise FlowError(f"unparsed derate line in {where}: {line}")
        value = float(m.group(1))
        if "-early" in line:
            early.append(value)
        elif "-late" in line:
            late.append(value)
        else:
            raise FlowError(f"derate line with neither -early nor -late in {where}: {line}")
    if not early or not late:
        raise FlowError(f"no early and late derate in {where}")
    return min(min(100 * (1 - e) for e in early), min(100 * (l - 1) for l in late))


def check_setup_clean(report):
    """OpenSTA's check_setup report of a timing session: empty when every input and output has
    its delay, every endpoint is constrained and no loop or clock is amiss."""
    if not report.exists():
        raise FlowError(f"no check_setup report {report}")
    text = report.read_text().strip()
    if text:
        raise FlowError(f"the constraints leave gaps ({report}): {text.splitlines()[0]}")


def route_violations(drt_log, drc_rpt):
    """Violations left by the detailed router: its last 'Number of violations' line, and the
    count of violations in its DRC report (which it writes empty when clean)."""
    if not drc_rpt.exists():
        raise FlowError(f"no DRC report {drc_rpt}")
    counts = re.findall(r"Number of violations = (\d+)", drt_log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {drt_log}")
    in_report = len(re.findall(r"^\s*violation type:", drc_rpt.read_text(), re.M))
    return max(int(counts[-1]), in_report)


def floorplan(metrics):
    """Cell count (standard cells placed, fill aside), core area and utilisation from the
    flow's final metrics (6_report.json)."""
    try:
        data = json.loads(metrics.read_text())
        return (data["finish__design__instance__count__stdcell"],
                data["finish__design__core__area"],
                100.0 * data["finish__design__instance__utilization"])
    except (OSError, ValueError, KeyError) as e:
        raise FlowError(f"floorplan figures missing from {metrics}: {e}")


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "flow"
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if work.exists():
        shutil.rmtree(work)
    design = work / "design"
    shutil.copytree(ROOT / "flow", design, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    shutil.copytree(ROOT / "rtl", design / "rtl")

    env = dict(os.environ, FLOW_HOME=flow_home, MULVANE_FLOW=str(design))
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}",
         f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={NUM_CORES}", f"FLOW_HOME={flow_home}",
         "finish"], work / "make.log", env)
    for name, value in measure(work, design, env, flow_home).items():
        print(f"{name} = {value:.6g}")


def measure(work, design, env, flow_home):
    """The figures of a finished flow run in work."""
    tail = "asap7/mulvane_ctrl/base"
    results = work / "orfs" / "results" / tail
    reports = work / "orfs" / "reports" / tail
    logs = work / "orfs" / "logs" / tail
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for f in (odb, spef):
        if not f.exists():
            raise FlowError(f"the flow left no {f}")

    # the corners' Liberty, as the flow's platform names them
    libs = {}
    for corner, var in (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES")):
        out = subprocess.run(
            ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}",
             f"WORK_HOME={work / 'orfs'}", f"FLOW_HOME={flow_home}", f"print-{var}"],
            capture_output=True, text=True, env=env)
        m = re.search(rf"^{var}: (.+)$", out.stdout, re.M)
        if out.returncode != 0 or not m or not m.group(1).split():
            raise FlowError(f"make print-{var} gave no Liberty list")
        libs[corner] = m.group(1).split()

    figures = {}
    derates = []
    for corner in ("slow", "fast"):
        out = work / f"sta_{corner}"
        cenv = dict(env, MULVANE_ODB=str(odb), MULVANE_SPEF=str(spef),
                    MULVANE_SDC=str(design / "constraint.sdc"),
                    MULVANE_LIBS=" ".join(libs[corner]), MULVANE_OUT=str(out))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(design / "sta.tcl")], work / f"sta_{corner}.log", cenv)
        txt = Path(f"{out}.txt")
        if not txt.exists():
            raise FlowError(f"no timing figures {txt}")
        text = txt.read_text()
        for kind in ("setup", "hold"):
            ps = read_figure(text, f"{kind}_slack_ps", txt)
            if abs(ps) > 1e6:      # no path timed: OpenSTA's infinite slack
                raise FlowError(f"{kind} at {corner}: no path timed ({ps})")
            figures[f"{kind}_slack_{corner}_ns"] = ps / 1000.0
        check_setup_clean(Path(f"{out}.check.rpt"))
        sdc = Path(f"{out}.sdc")
        if not sdc.exists():
            raise FlowError(f"no constraints written back {sdc}")
        derates.append(derate_pct(sdc.read_text(), sdc))
    figures["derate_pct"] = min(derates)
    figures["route_violations"] = route_violations(logs / "5_2_route.log",
                                                        reports / "5_route_drc.rpt")
    cells, core, util = floorplan(logs / "6_report.json")
    figures["cells"] = cells
    figures["core_um2"] = core
    figures["util_pct"] = util

    figures["cpu_s"] = sum(r.ru_utime + r.ru_stime for r in
                           (resource.getrusage(resource.RUSAGE_SELF),
                            resource.getrusage(resource.RUSAGE_CHILDREN)))
    return figures


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow failed: {e}", file=sys.stderr)
        sys.exit(1)

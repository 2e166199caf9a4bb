import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "leotap_trim"
PLATFORM = "sky130hd"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"

# One corner's Liberty alone on the routed netlist and its extracted parasitics
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
report_parasitic_annotation
report_worst_slack -max -digits 4 > {report}
report_worst_slack -min -digits 4 >> {report}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
"""


class FlowError(RuntimeError):
    pass


def run(command, log, cwd=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{path}: no metric {key} ({error})") from error
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path}: metric {key} is '{value}'")
    return value


# REPORTS

def route_violations(reports, logs):
    text = read_text(reports / "5_route_drc.rpt")
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    recorded = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if count != recorded:
        raise FlowError(f"5_route_drc.rpt lists {count} violations, 5_2_route.json {recorded}")
    return count


def drc_violations(reports):
    text = read_text(reports / "6_drc_count.rpt").strip()
    if not re.fullmatch(r"[0-9]+", text):
        raise FlowError(f"6_drc_count.rpt holds '{text}', not a count")
    return int(text)


def antenna_violations(logs):
    return int(metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets"))


def corner_slack(report):
    slack = {}
    for line in read_text(report).splitlines():
        found = re.fullmatch(r"worst slack (max|min) " + NUMBER, line.strip())
        if not found:
            raise FlowError(f"{report}: unparsed line '{line}'")
        slack[found.group(1)] = float(found.group(2))
    if set(slack) != {"max", "min"}:
        raise FlowError(f"{report}: setup or hold slack missing")
    return slack["max"], slack["min"]


def main():
    start = time.monotonic()
    outdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = outdir / "orfs"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"not installed: {', '.join(missing)}")
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        pdk_root = Path(os.environ["PDK_ROOT"])
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile under FLOW_HOME {flow_home}")
        libraries = {corner: pdk_root / LIBRARY / name for corner, name in CORNERS.items()}
        for path in libraries.values():
            if not path.is_file():
                raise FlowError(f"missing Liberty {path}")

        # Stale reports from an earlier run must never be read as this run's.
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)

        # FLOW
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             "finish", "drc"], outdir / "flow.log")

        # TIMING
        slack = {}
        for corner, liberty in libraries.items():
            report = outdir / f"sta_{corner}.rpt"
            script = outdir / f"sta_{corner}.tcl"
            report.unlink(missing_ok=True)
            script.write_text(STA_SCRIPT.format(liberty=liberty, results=results, design=DESIGN,
                                                report=report))
            run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                outdir / f"sta_{corner}.log")
            slack[corner] = corner_slack(report)

        route = route_violations(reports, logs)
        drc = drc_violations(reports)
        antenna = antenna_violations(logs)
        final = logs / "6_report.json"
        cells = int(metric(final, "finish__design__instance__count__stdcell"))
        core_area = metric(final, "finish__design__core__area")
        flow_setup = metric(final, "finish__timing__setup__ws")
        flow_hold = metric(final, "finish__timing__hold__ws")
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_drc = {route}")
    print(f"drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {route + drc + antenna}")
    for corner, (setup, hold) in slack.items():
        print(f"{corner}_setup_ns = {setup:.4f}")
        print(f"{corner}_hold_ns = {hold:.4f}")
        print(f"{corner}_slack_ns = {min(setup, hold):.4f}")
    print(f"flow_setup_ns = {flow_setup:.4f}")
    print(f"flow_hold_ns = {flow_hold:.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_min = {(time.monotonic() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "cal_fsm" / "base"
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", FLOW / "config.mk", FLOW / "cal_fsm.sdc", FLOW / "run.sh"]

# Each corner's Liberty, as in config.mk, and the kit's extraction rules: maximum RC with the slow
# corner, minimum with the fast one. The flow's own 6_final.spef is from the platform's nominal rules.
LIB_DIR = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
RCX_DIR = Path("sky130A/libs.tech/openlane")
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}
DERATES = {("early", "cell_delay"): 0.95, ("early", "net_delay"): 0.95,
           ("late", "cell_delay"): 1.05, ("late", "net_delay"): 1.05}
TIMEOUT_S = 300

NUMBER = r"-?\d+\.\d+"
END_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\((MET|VIOLATED)\)\s*$")
GROUP = {"max": re.compile(r"^max_delay/setup group (\S+)$"),
         "min": re.compile(r"^min_delay/hold group (\S+)$")}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def end_slacks(text, kind):
    """Slack of every end point in a report_checks -format end table; kind is max or min."""
    group = GROUP[kind]
    slacks = []
    rows_in_group = None
    state = "out"
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if state == "out":
            if not stripped:
                continue
            if not group.match(stripped):
                raise ReportError(f"line {number}: expected a {kind} group, read {stripped!r}")
            state, rows_in_group = "head", 0
        elif state == "head":
            if not stripped or stripped.split() in (["Required", "Actual"], ["Endpoint", "Delay", "Delay", "Slack"]):
                continue
            if set(stripped) != {"-"}:
                raise ReportError(f"line {number}: expected the table's head, read {stripped!r}")
            state = "rows"
        else:
            if not stripped:
                if rows_in_group == 0:
                    raise ReportError(f"line {number}: a {kind} group with no end points")
                state = "out"
                continue
            match = END_ROW.match(stripped)
            if not match:
                raise ReportError(f"line {number}: unparsed end point {stripped!r}")
            required, actual, slack = (float(match.group(i)) for i in (2, 3, 4))
            # setup: required - arrival; hold: arrival - required
            expected = required - actual if kind == "max" else actual - required
            if abs(expected - slack) > 2e-4:
                raise ReportError(f"line {number}: slack {slack} is not {expected:.4f} from its required and actual times")
            if (slack < 0) != (match.group(5) == "VIOLATED"):
                raise ReportError(f"line {number}: slack {slack} marked {match.group(5)}")
            slacks.append(slack)
            rows_in_group += 1
    if state == "head" or (state == "rows" and rows_in_group == 0):
        raise ReportError(f"a {kind} group with no end points")
    if not slacks:
        raise ReportError(f"no {kind} end points")
    return slacks


def worst(values):
    if not values:
        raise ReportError("no values to take the worst of")
    return min(values)


def worst_slack(text, kind):
    """The timer's own worst slack from report_worst_slack."""
    found = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, read {len(found)}")
    return float(found[0])


def derates(text):
    """set_timing_derate factors as the timer wrote its SDC back, by (early|late, cell_delay|net_delay)."""
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [w[1:] for w in words[1:] if w.startswith("-")]
        values = [w for w in words[1:] if not w.startswith("-")]
        if len(values) != 1:
            raise ReportError(f"unparsed derate {line!r}")
        types = [t for t in ("cell_delay", "net_delay", "cell_check") if t in flags] or ["cell_delay", "net_delay"]
        for edge in ("early", "late"):
            if edge in flags:
                for kind in types:
                    factors[(edge, kind)] = float(values[0])
    return factors


def check_derates(text):
    factors = derates(text)
    for key, value in DERATES.items():
        if key not in factors or abs(factors[key] - value) > 1e-6:
            raise ReportError(f"derate {key[0]} {key[1]} is {factors.get(key)}, not {value}")


def check_constraints(text):
    """check_setup -verbose prints nothing when every end point is constrained."""
    if text.strip():
        raise ReportError("check_setup: " + " / ".join(text.strip().splitlines()[:5]))


def check_annotation(annotation, drivers):
    """Every unannotated driver that the timer lists must drive no load."""
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", annotation, re.MULTILINE)
    if sorted(kind for _, kind in counts) != ["partially unannotated", "unannotated"]:
        raise ReportError("parasitic annotation report without its two counts")
    listed = sum(int(n) for n, _ in counts)
    rows = [line.split() for line in drivers.splitlines() if line.strip()]
    for row in rows:
        if len(row) != 3 or row[1] != "loads" or not row[2].isdigit():
            raise ReportError(f"unparsed driver line {' '.join(row)!r}")
        if int(row[2]) > 0:
            raise ReportError(f"driver {row[0]} has {row[2]} loads and no parasitics")
    if len(rows) != listed:
        raise ReportError(f"{listed} unannotated drivers counted, {len(rows)} listed")


def route_violations(drc_text, markers_text):
    """Violations in a detailed-router check report, checked against the checker's marker count."""
    count = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("violation type:"):
            count += 1
        elif not (stripped.startswith("srcs:") or stripped.startswith("bbox =") or not stripped):
            raise ReportError(f"line {number}: unparsed check report line {stripped!r}")
    found = re.findall(r"^drc_markers = (\d+)\s*$", markers_text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("no marker count from the router's check")
    if int(found[0]) != count:
        raise ReportError(f"the check report lists {count} violations and the checker counted {found[0]}")
    return count


def corner_figures(folder):
    """Worst setup and hold slack in ns from one corner's reports."""
    folder = Path(folder)
    if not (folder / "done").is_file():
        raise ReportError(f"the corner's script did not finish in {folder}")
    check_derates(read(folder / "read.sdc"))
    check_annotation(read(folder / "annotation.rpt"), read(folder / "unannotated.rpt"))
    check_constraints(read(folder / "check_setup.rpt"))
    timer = read(folder / "worst.rpt")
    figures = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        slack = worst(end_slacks(read(folder / f"{name}_end.rpt"), kind))
        if abs(slack - worst_slack(timer, kind)) > 2e-4:
            raise ReportError(f"worst {name} slack {slack} from the end points is not the timer's {worst_slack(timer, kind)}")
        figures[name] = slack
    return figures


def run_openroad(script, env, log):
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, env=env, stdout=out, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ReportError("openroad is not on PATH")
    except subprocess.TimeoutExpired:
        raise ReportError(f"{script.name} timed out after {TIMEOUT_S} s; its log is {log}")
    if done.returncode != 0:
        raise ReportError(f"{script.name} exited with {done.returncode}; its log is {log}")


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ReportError("PDK_ROOT is not set")
    odb = RESULTS / "6_final.odb"
    if not odb.is_file():
        raise ReportError(f"missing {odb}: run make flow")
    for source in SOURCES:
        if source.stat().st_mtime > odb.stat().st_mtime:
            raise ReportError(f"{source.relative_to(ROOT)} is newer than the routed design: run make flow")
    config = read(FLOW / "config.mk")
    for lib, _ in CORNERS.values():
        if lib not in config:
            raise ReportError(f"config.mk does not name {lib}")

    out = Path(os.environ.get("SIGNOFF_DIR") or WORK / "report").resolve()
    env = dict(os.environ, REPORT_ODB=str(odb), REPORT_SDC=str(FLOW / "cal_fsm.sdc"))

    # Route violations
    folder = out / "drc"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("drc.rpt", "markers.rpt"):
        (folder / stale).unlink(missing_ok=True)
    run_openroad(FLOW / "drc.tcl", dict(env, REPORT_OUT=str(folder)), folder / "openroad.log")
    figures = {"route_violations": route_violations(read(folder / "drc.rpt"), read(folder / "markers.rpt"))}

    # One corner at a time
    for corner, (lib, rules) in CORNERS.items():
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.iterdir():
            stale.unlink()
        paths = {"REPORT_LIB": Path(pdk) / LIB_DIR / lib, "REPORT_RCX_RULES": Path(pdk) / RCX_DIR / rules}
        for path in paths.values():
            if not path.is_file():
                raise ReportError(f"missing {path}")
        corner_env = dict(env, REPORT_OUT=str(folder), **{k: str(v) for k, v in paths.items()})
        run_openroad(FLOW / "corner.tcl", corner_env, folder / "openroad.log")
        slacks = corner_figures(folder)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow/report.py: {error}", file=sys.stderr)
        sys.exit(1)

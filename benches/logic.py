import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cal_fsm.sv"
BENCH_DIR = ROOT / "benches" / "logic"

# figure: bench file
BENCHES = {
    "failures": "cal_fsm_tb.sv",
    "unknown_outputs": "cal_fsm_reset_tb.sv",
}
TIMEOUT = 60
COMPILE_TROUBLE = re.compile(r"error|sorry", re.IGNORECASE)


class BenchError(Exception):
    pass


def figure(text, name):
    """The whole number that the bench printed as its last line, `name = N`."""
    lines = [line for line in text.splitlines() if line.strip()]
    found = [line for line in lines if re.match(rf"\s*{name}\b", line)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name} where one is due")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", found[0])
    if not match:
        raise BenchError(f"garbled line {found[0]!r}")
    # A count printed before the end is no count
    if lines[-1] != found[0]:
        raise BenchError(f"{name} is not the last line of the bench")
    return int(match.group(1))


def run_bench(bench, rtl, folder):
    """Compile one bench with the RTL in Icarus and run it; returns its output."""
    for path in (bench, rtl):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    image = folder / f"{bench.stem}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                            str(rtl), str(bench)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    log = build.stdout + build.stderr
    (folder / f"{bench.stem}.compile.log").write_text(log)
    if build.returncode != 0 or COMPILE_TROUBLE.search(log) or not image.is_file():
        raise BenchError(f"{bench.name} does not compile:\n{log}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench.name} ran past {TIMEOUT} s") from None
    (folder / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name} ends with status {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def measure(rtl, folder):
    """Both benches' outputs and figures."""
    outputs = {}
    figures = {}
    for name, bench in BENCHES.items():
        outputs[name] = run_bench(BENCH_DIR / bench, rtl, folder)
        figures[name] = figure(outputs[name], name)
    return outputs, figures


def main():
    parser = argparse.ArgumentParser(description="cal_fsm's self-checking bench and reset test in Icarus")
    parser.add_argument("--rtl", type=Path, default=RTL, help="cal_fsm source")
    args = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_DIR"):
            outputs, figures = measure(args.rtl.resolve(), Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
                outputs, figures = measure(args.rtl.resolve(), Path(scratch))
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    # Readable lines first, figures last
    for name, text in outputs.items():
        for line in text.splitlines():
            if not re.match(rf"\s*{name}\b", line):
                print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

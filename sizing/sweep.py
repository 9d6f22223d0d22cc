import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rawfile  # noqa: E402
import search_post  # noqa: E402

CONFIG = ROOT / "signoff" / "classe_pa.toml"
LIMITS = ROOT / "signoff" / "classe_pa.limits.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
CODES = range(16)
# The RFC current settles in about 10 ns and the input bias in well under 100 ns from a DC start.
WINDOW_START = 60e-9
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# The output network's instance in classe_pa, which gets a 0 V source in series at its drain
OUTPUT_NETWORK = re.compile(r"^(xout) drain (.*pa_outnet)$", re.MULTILINE)
TROUBLE = re.compile(r"^\s*error\b|singular matrix|timestep too small", re.MULTILINE | re.IGNORECASE)
# pa_core is swept as its extracted layout, the rest of the power chain as schematics
VIEW = "pa_core extracted with its fingers merged, other cells schematic"

DECK = """sweep point: {corner}, code {code}
{models}
* At ngspice's default reltol of 1e-3 load power scatters by 0.09 dB from
* one RF period to the next at ff_cold and a slot's halves by 0.02 dB; at
* 3e-4, by 0.011 and 0.002 dB, as in the search bench.
.option seed=1 reltol=3e-4
.temp {temp}
.param vdd={vdd} vpa={vpa}
{cells}

* FORCED CODE
* Stands in for the calibration machine: the code from sources through
* about the output resistance of its kit buffers, load and done low.
.subckt cal_logic clk rst_n better b0 b1 b2 b3 load done vdd vss
{bits}
vload load vss 0
vdone done vss 0
.ends cal_logic

* SUPPLIES
vdds vdd_src 0 {{vdd}}
ldd vdd_src vdd_l 1n
rdd vdd_l vdd_pin 0.2
vpas vpa_src 0 {{vpa}}
lpa vpa_src vpa_l 1n
rpa vpa_l vpa_pin 0.2

* RFC AND DRAIN PAD
vrfc vpa_pin rfc_top 0
lrfc rfc_top rfc_mid 100n
rrfc rfc_mid drain_board 0.5
lbond_drain drain_board drain_die 1n
cpad_drain drain_die 0 150f

* RF DRIVE
vrf rf_src 0 sin(0 0.632 2.44g)
rrf rf_src rf_in 50

* CLOCK AND RESET
* The clock stays high, so the comparator stays in reset.
vclk n_clk 0 {{vdd}}
vrst n_rst 0 0

* AMPLIFIER
xdut rf_in rf_out drain_die vdd_pin 0 n_clk n_rst n_done n_b0 n_b1 n_b2 n_b3 classe_pa

* OUTPUT PAD AND LOAD
cpad_out rf_out 0 150f
lbond_out rf_out rf_load 1n
rload rf_load 0 50

.tran 5p {stop} 0 10p
.control
save v(rf_load) v(vpa_pin) i(vrfc) i(v.xdut.vnet) v(drain_die) v(xdut.gate)
run
let vout = v(rf_load)
let prfc = v(vpa_pin) * i(vrfc)
let charging = i(vrfc) - i(v.xdut.vnet)
let vdrain = v(drain_die)
let vgate = v(xdut.gate)
write point.raw vout prfc charging vdrain vgate
.endc
.end
"""


class SweepError(Exception):
    pass


# DECK

def kit_models(process, res, cap):
    """The kit's section for the process, with the resistor and MIM corner swapped in."""
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (folder / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SweepError(f"the kit's library has no section {process}")
    lines = []
    for line in section[1].splitlines():
        if line.startswith(".include "):
            lines.append(f".include {folder / line.split()[1]}")
        elif line.startswith(".param "):
            lines.append(line)
    text = "\n".join(lines)
    # The kit pairs its passive corners with typical transistors only, so the corner's files are named here.
    passive = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
    for old, new in (("res_nom", f"res_{passive[res][0]}"), ("cap_nom", f"cap_{passive[cap][0]}"),
                     ("res_typical__cap_typical", f"res_{passive[res][1]}__cap_{passive[cap][1]}")):
        if old not in text:
            raise SweepError(f"section {process} of the kit's library names no {old}")
        text = text.replace(old, new)
    return text


def corner_table(name):
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner
    raise SweepError(f"{LIMITS.name} has no corner {name}")


def kit_cell(name):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    found = re.search(rf"^\.subckt {name} .*?^\.ends", library.read_text(), re.S | re.M | re.I)
    if not found:
        raise SweepError(f"the kit's cell library has no {name}")
    return found[0]


def leaf_cells():
    """The leaf cells as the sign-off configuration lists them, a drawn one as the netlist that the
    whole-circuit runs take, each with its includes dropped."""
    config = tomllib.loads(CONFIG.read_text())
    netlists = {cell["name"]: ROOT / cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    texts = []
    for name in config["library"]["cells"]:
        path = netlists.get(name, ROOT / "cells" / f"{name}.sp")
        if not path.exists():
            raise SweepError(f"{path} is missing: run make layout first")
        texts.append(re.sub(r"(?m)^\.include .*$", "", path.read_text()))
    return texts


def cells_text():
    """The amplifier's cells as the sign-off configuration lists them, the top level and the coil model."""
    # the deck includes the coil model itself, once, by its whole path
    texts = [*leaf_cells(), re.sub(r"(?m)^\.include .*$", "", (ROOT / "cells" / "classe_pa.sp").read_text())]
    # vnet reads the current from the drain node into the output network
    texts[-1], found = OUTPUT_NETWORK.subn(r"\1 network_in \2\nvnet drain network_in 0", texts[-1])
    if found != 1:
        raise SweepError("classe_pa has no single line 'xout drain ... pa_outnet'")
    return "\n".join([f".include {ROOT / 'models' / 'coil.sp'}", kit_cell("sky130_fd_sc_hd__clkbuf_4"), *texts])


def deck(corner, code, stop):
    table = corner_table(corner)
    bits = "\n".join(f"vcode{bit} code{bit} vss {{vdd*{(code >> bit) & 1}}}\nrcode{bit} code{bit} b{bit} 300"
                     for bit in range(4))
    models = kit_models(table["process"], table.get("res", "typ"), table.get("cap", "typ"))
    return DECK.format(corner=corner, code=code, models=models, temp=table["temp"], vdd=table["vdd"],
                       vpa=table["params"]["vpa"], cells=cells_text(), bits=bits, stop=f"{stop:.4g}")


# MEASURES

def drain_capacitance(vectors, start, stop):
    """Mean over the off-intervals of the charge into the drain node from the switch's turn-off to
    the drain's peak, over the drain's rise."""
    time = vectors["time"]
    turn_offs = search_post.upward_crossings(time, search_post.SWITCH_THRESHOLD - vectors["vgate"])
    turn_ons = search_post.upward_crossings(time, vectors["vgate"] - search_post.SWITCH_THRESHOLD)
    values = []
    for turn_off in turn_offs[(turn_offs >= start) & (turn_offs <= stop)]:
        following = turn_ons[turn_ons > turn_off]
        if not following.size or following[0] > stop:
            continue
        off = (time > turn_off) & (time < following[0])
        peak_time = time[off][np.argmax(vectors["vdrain"][off])]
        moments, current = search_post.window(vectors, "charging", turn_off, peak_time)
        charge = np.sum(np.diff(moments) * (current[1:] + current[:-1]) / 2)
        rise = np.max(vectors["vdrain"][off]) - np.interp(turn_off, time, vectors["vdrain"])
        if not rise > 0:
            raise SweepError(f"the drain does not rise after the switch turns off at {search_post.ns(turn_off)}")
        values.append(charge / rise)
    if not values:
        raise SweepError(f"no whole off-interval from {search_post.ns(start)} to {search_post.ns(stop)}")
    return float(np.mean(values))


def point_figures(vectors, start, code):
    stop = start + search_post.WINDOW
    power = search_post.settled_slot_power(vectors, start, code)
    return {
        "pout_dbm": search_post.dbm(power),
        "drain_eff_pct": search_post.drain_efficiency_pct(vectors, power, start),
        "h2_dbc": search_post.harmonic_dbc(vectors, start, 2),
        "h3_dbc": search_post.harmonic_dbc(vectors, start, 3),
        "vdrain_peak_v": search_post.peak(vectors, "vdrain", start, stop),
        "vdrain_turn_on_v": search_post.turn_on_drain(vectors, start, stop),
    }


# RUNS

def run_point(corner, code, folder):
    folder.mkdir(parents=True)
    stop = WINDOW_START + search_post.WINDOW + 0.2e-9
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "point.sp").write_text(deck(corner, code, stop))
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "point.log").write_text(log)
    trouble = TROUBLE.search(log)
    if done.returncode or trouble:
        raise SweepError(f"ngspice failed at {corner}, code {code}: see {folder / 'point.log'}")
    vectors = rawfile.read(folder / "point.raw")
    try:
        row = {"code": code, **point_figures(vectors, WINDOW_START, code)}
    except search_post.MeasurementError as error:
        raise SweepError(f"{corner}: {error}") from None
    if code == 0 and corner == "tt":
        row["drain_capacitance_f"] = drain_capacitance(vectors, WINDOW_START, WINDOW_START + search_post.WINDOW)
    return corner, row


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    for corner in CORNERS:
        rows = results[corner]
        axes[0].plot([row["code"] for row in rows], [row["pout_dbm"] for row in rows], marker=".", label=corner)
        axes[1].plot([row["code"] for row in rows], [row["drain_eff_pct"] for row in rows], marker=".", label=corner)
    axes[0].set(xlabel="bank code", ylabel="load power (dBm)")
    axes[1].set(xlabel="bank code", ylabel="drain efficiency (%)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"{VIEW}, codes forced, sizing/sweep.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72)


def write_csv(path, corner, rows, capacitance):
    table = corner_table(corner)
    columns = ["code", "pout_dbm", "drain_eff_pct", "h2_dbc", "h3_dbc", "vdrain_peak_v", "vdrain_turn_on_v"]
    lines = [f"# generated by sizing/sweep.py: {corner} ({table['process']}, vdd {table['vdd']} V, "
             f"vpa {table['params']['vpa']} V, {table['temp']} C), {VIEW}, codes forced from sources, "
             f"window of {search_post.PERIODS} RF periods from {WINDOW_START * 1e9:.0f} ns"]
    if capacitance is not None:
        lines.append(f"# code 0 drain capacitance, charge over the off-interval: {capacitance * 1e15:.0f} fF")
    lines.append(",".join(columns))
    lines += [",".join(f"{row[key]:.4g}" for key in columns) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Load power, drain efficiency, harmonics and drain voltages "
                                     "against every bank code at tt, ss_hot and ff_cold, codes forced; code 0's "
                                     "drain capacitance at tt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()
    out = Path(options.out)
    points = [(corner, code) for corner in CORNERS for code in CODES]
    try:
        with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(options.jobs) as pool:
            done = list(pool.map(lambda point: run_point(*point, Path(scratch) / f"{point[0]}_{point[1]}"), points))
    except (SweepError, rawfile.RawFileError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    results = {corner: [row for name, row in done if name == corner] for corner in CORNERS}
    capacitance = results["tt"][0]["drain_capacitance_f"]
    for corner in CORNERS:
        write_csv(out / f"sweep_{corner}.csv", corner, results[corner], capacitance if corner == "tt" else None)
        best = max(results[corner], key=lambda row: row["pout_dbm"])
        print(f"{corner}: best code {best['code']} at {best['pout_dbm']:.2f} dBm, "
              f"code 0 {results[corner][0]['pout_dbm']:.2f} dBm, code 15 {results[corner][-1]['pout_dbm']:.2f} dBm")
    print(f"code 0 drain capacitance at tt: {capacitance * 1e15:.0f} fF")
    plot(results, out / "sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
